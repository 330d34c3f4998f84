Fast shaper: two trigger edges at code 15 with low passives
===========================================================

With the baseline restorer in the fast shaper, the chain at the crossing
corners with low resistors and capacitors at the slow process counts extra
trigger edges (signoff run signoff/crossings.toml, drawn core):

================  =====================================================
corner            chain
================  =====================================================
ss_cold_rclow     two trigger edges for 10, 40, 70 and 100 p.e. at code
                  15 (extra = 4); the 0.33 p.e. pulse 200 ns after
                  100 p.e. at code 15 gives none (recovered = 0)
ss_hot_rclow      two trigger edges for 100 p.e. at code 15 (extra = 1)
other five        one edge a pulse, recovered = 1
================  =====================================================

At the four locked corners every pulse gives one edge and 0.33 p.e. fires
200 ns after 100 p.e. at both codes. Before the restorer these corners gave
one edge a pulse.

Cause
-----

The restorer overshoots. Read from the chain's own waveforms at ss_cold_rclow
(fsout against its rest before the pulse, threshold 20.4 mV under vbl_f):

===========  ======================  ======================
after pulse  100 p.e., code 15       100 p.e., code 0
===========  ======================  ======================
40 ns        +115 mV                 +60 mV
100 ns       -3 mV                   +44 mV
130 ns       -29 mV (trig rises)     -2 mV
200 ns       -18 mV (trig high)      -9 mV
260 ns       -9 mV                   -5 mV
===========  ======================  ======================

The clamped overload leaves fsout 60 to 115 mV high, and the restorer, whose
outputs carry eight times its excess current, pulls it back and past its
rest by 13 to 30 mV. At code 15 that crosses the threshold for a second edge,
and trig is still high when the 0.33 p.e. pulse arrives 200 ns after the
overload, so that pulse gives no edge of its own. With low passives the
shaper's time constants are shorter and the clamp lets more charge onto C_c,
so the swing is larger than at the locked corners, where the note on the
restorer gives the lowest fsout after 100 p.e. at code 15 as 13 mV or more
inside the threshold.

The fix needs a restorer that stops at its onset without overshoot, either a
smaller output gain with a stronger clamp or a restorer whose drive falls
before fsout reaches its rest; eight times was chosen because four times left
ss_cold unrecovered. No fix was tried. The rows stay listed in
signoff/pending (main_crossings, fast_recovery_crossings).
