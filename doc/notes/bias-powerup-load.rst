Bias and fast shaper: ready 10 us after a supply ramp
=====================================================

Every channel returns vbl_f through its own reference filter in the fast
shaper (500 kOhm into a 3.4 pF gate capacitor), so a chip of 32 channels hangs
about 109 pF on vbl_f. The threshold follows vbl_f, and fsout follows it once
more through the channel's filter, so the comparator is ready only when both
have settled. Four parts bring that under 10 us.

========================  =====================================================
part                      what it does
========================  =====================================================
bias core                 every device of the beta multiplier repeated four
                          times (20 uA a branch), so vn and vp keep their levels
                          but the 45 pF of tap gates on vn settle in 2 to 3 us
vbl_f stack               a copy of the baseline stack that carries vbl_f alone,
                          filtered as before (37 kOhm, 1.8 pF)
vbl_f follower            an 80 uA follower between that filter and vbl_f, with
                          5 pF on its output
fast-shaper bypass        Xpsw across the 500 kOhm of vblf and Xpsg across the
                          500 kOhm of gx, both turned off by pu, a 0.8 pF
                          capacitor charged by a 0.1 uA copy of ib
========================  =====================================================

No port changed. The bypass of each channel keeps its own time: pu starts to
rise once the tap draws current from ib, and the switches turn off over some
microseconds as pu comes within a PMOS threshold of vblf, so their channel
charge flows back to vbl and vcp rather than into the filtered nodes. At rest
pu sits at vdd and both switches are off with no voltage across them. A supply
that drops leaves pu discharged only to about one diode drop through Xpt's
drain junction, so a quick restart would get a shorter bypass (not simulated).

The follower's offset moves vth and the baselines together, so it does not
move the threshold against fsout. The core's current rises from 5 to 20 uA a
branch, and the follower and the copy of the stack draw 90 uA more, once for
the chip. The power bench, which carries the whole bias for one channel, reads
1.557 mW at tt. The crosstalk bench at tt reads a kick of 0.03 mV on vbl_f
(b_shift_mv 4.39, no trigger in channel b).

Results
-------

Powerup bench (1 us ramp, bias, one measured channel at code 0 and 31 channel
loads, drawn core extracted):

=======  =========  ========  =============  ==========
corner   t_fire_us  t_vth_us  t_baseline_us  t_ready_us
=======  =========  ========  =============  ==========
tt       0.50       4.00      4.34           4.34
ss_cold  5.51       5.10      8.01           8.01
ss_hot   4.51       5.01      6.00           6.00
ff_cold  3.51       3.32      4.02           4.02
=======  =========  ========  =============  ==========

No step shows at the release. Averaged over each microsecond at rest, fsout
stays within 0.11 mV of its value at the end of the run (14 us) from 5 us on at
tt. At ss_cold the switches open while vblf is still 3 mV low, and that rest
decays through the filter (2.8 mV low at 6 us, 0.8 mV at 8 us, 0.1 mV at
10 us). From t_ready on, fsout at rest stays within 0.34 mV of its last value
at ss_hot and 0.22 mV at ff_cold, and vth within 0.2 mV at every corner.

The bench's threshold settles within 1 mV but is kicked by up to 3.3 mV for
some 30 ns whenever the comparator fires, through the 10 kOhm of the bench's
threshold source, while vbl_f stays within 0.01 mV (scratch copy of the bench
at tt). meas/powerup.py therefore judges vth at rest, as it does fsout. Judged
at every sample, vth would settle only after the last pulse of any run.

Attempts
--------

1. A timed eight-times copy of the baseline stack driving vbl_f and vbl_s
   through transmission gates (powerup bench lengthened to 20 us): trig clean
   from 9.5 us at tt and 14.5 us at ss_cold, and a 1.3 mV step on vth at the
   release, the copy's offset from the main divider. The channels' charging
   current (64 uA) sagged the copy's tap through its 5.8 kOhm, and at ss_cold
   vn alone needed about 8 us.
2. The follower fed from the main divider's tf: vbl_f was still 45 mV low at
   10 us at ss_cold (a deck of the bias and 32 channels' taps and filters),
   because vbl_s charges its 64 pF through the same divider and holds tf low
   for 20 us. Hence the separate copy of the stack.
3. Only vblf bypassed, by a 1 x 1 um switch and a 0.5 pF timer (scratch copy
   of the powerup bench, tt): vth settled by 4 us, but vblf lagged vbl_f by
   33 mV at 4 us, because the switch's body effect left it barely on.
4. Only vblf bypassed, by the 4 um switch and the 0.8 pF timer (powerup bench):
   fsout came within 1 mV of its final value at 8.45 us at tt and 9.00 us at
   ss_cold, 10 mV low at 4 us while vth had settled. The gx filter, which sets
   X, moved X for microseconds and C_c passed that to fsout, so gx got its own
   switch.

The startup bench reads i_ratio = 1 at tt and ff_cold (vbl_f 0.999 V and
1.009 V), and the chain bench recovers at all four corners with the follower
and the switches in place. Not run: the startup bench at ss_cold and ss_hot,
and fast_noise with the follower.
