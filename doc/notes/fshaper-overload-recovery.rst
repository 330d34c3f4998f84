Fast shaper: recovery after 100 p.e.
====================================

After 100 p.e. the fast bank drives X to about 1.74 V for some 10 ns. Through
R_in, C_c takes about 0.3 pC, which then drains through R_X and R_in with
C_c (R_X + R_in) = 300 ns. At tt fsout was still 36 mV (code 0) and 51 mV
(code 15) above its baseline 200 ns later, and 0.33 p.e. at code 0 reached
only 10 mV below the baseline against a threshold 24 mV below it, so it was
lost for about 400 ns.

We clamp X with a low-Vt PMOS follower (W 80, L 0.35) whose gate sits one
replica Vsg under an onset about 0.5 V above X's rest. The onset is made from
a copy of X's standing current through a replica diode into a poly resistor,
so it follows the sheet resistance and the standing current as X's rest does.
An ideal clamp at 0.8 V brought the offset to 11.5 mV. The real one is softer,
so the onset cannot come lower without eating into 1 p.e. at code 15 (0.32 V
at X).

Scratch runs of the whole channel (100 p.e., then 0.33 p.e. 200 ns later):

==========  ==============================  ===============================
corner      fsout above baseline at 200 ns  0.33 p.e. dip, code 0 (threshold)
==========  ==============================  ===============================
tt          15.3 mV (code 0), 16.6 (15)     -29.6 mV (-22.9)
ss_hot      14.2, 16.2                      -25.0 mV (-20.4)
ss_cold     16.8, 17.3                      -23.7 mV (-20.8)
ff_cold     15.2, 16.2                      -35.1 mV (-25.6)
==========  ==============================  ===============================

The clamp takes 2.7% off 1 p.e. at code 15 at tt (338 against 347 mV). The
chain bench's recovery row judges the case at every corner; ss_cold is the
one with the least margin.

With the benches' calibration at the working threshold and the drawn fast
shaper, A_1pe at tt is 119 mV and the threshold sits 20.2 mV under vbl_f. The
chain (tt, fshaper and comp extracted, preamp schematic) then reads fsout
17.2 mV high 190 ns after 100 p.e. at code 0, and 0.33 p.e. reaches 3.5 mV
past the threshold without firing: fast_recovery is not met. Two more
attempts on the clamp, chain at tt:

========================  ================  =====================  =========
clamp                     offset at 190 ns  0.33 p.e. past vth     A_1pe
========================  ================  =====================  =========
W 80, onset +0.5 V        17.2 mV           3.5 mV, not fired      119.1 mV
W 160, onset +0.5 V       16.7 mV           3.1 mV, not fired      114.2 mV
W 80, onset 60 mV lower   15.5 mV           5.0 mV, not fired      119.1 mV
========================  ================  =====================  =========

A wider clamp loads X and costs amplitude; a lower onset starts to eat into
1 p.e. at code 15. The passive clamp has reached what it can do, so the row
stays open; the next step is a baseline restorer that holds node m, not a
stronger clamp.
