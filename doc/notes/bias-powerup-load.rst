Bias: baselines under 32 channels settle in tens of microseconds
===============================================================

Every channel returns vbl_f through its own reference filter in the fast
shaper (500 kOhm into a 3.4 pF gate capacitor) and vbl_s through the slow
shaper's (19 kOhm into 2 pF). A chip of 32 channels therefore hangs about
109 pF on vbl_f behind 15.6 kOhm, and 64 pF on vbl_s. The bias drives vbl_f
from a divider tap (about 46 kOhm) through its own 37 kOhm filter resistor, so
after a supply ramp the baseline settles with a time constant near
(83 k + 15.6 k) x 109 pF, about 11 us (12 us read from the run below). The
threshold follows vbl_f, and fsout follows it once more through the
channel's own filter, so the comparator sees vth lead fsout by tens of
millivolts for many microseconds and trig is held high.

Figures from the powerup deck lengthened to 60 us (60 pulses), tt:

=============================  ========
quantity                       tt
=============================  ========
trig clean from                18.5 us
vth at 20 us (final 0.978 V)   0.846 V
vth at 60 us                   0.973 V
fsout at rest at 60 us         4.8 mV from final
=============================  ========

The 14 us powerup bench ends before the trigger works at every corner (final
vth near 0.978 V):

=========  ==============  ==============================
corner     vth at 13.9 us  trig over half supply, to 14 us
=========  ==============  ==============================
tt         0.758 V         from 3.7 us
ss_cold    0.704 V         from 1.9 us
ss_hot     0.703 V         from 3.2 us
ff_cold    0.811 V         from 6.7 us
=========  ==============  ==============================

The supply ramp's own part is short: vn reaches 1 mV of its final value about
5 us after the start at tt (the 320 tap gates on vn are about 45 pF).

The channel's filter sets a floor that a bias which merely holds vbl_f at its
value cannot remove. With
vbl_f driven by an ideal step to its final value at 1 us (a deck outside the
project's benches, one channel), fsout at rest came within 1 mV of its final
value at 10.9 us at tt and 11.6 us at ss_cold (time constant 1.6 and 1.75 us).
The powerup_ready row (10 us) cannot be met while that filter stays at
500 kOhm and 3.4 pF without a fast-charge path inside the fast shaper itself.

Attempt: replica stack during power-up
--------------------------------------

A replica of the baseline stack at eight times its current (its PMOS gates
taken from vp through a transmission gate) drove vbl_f and vbl_s through
transmission gates until a timer (0.07 uA from the core into 1.8 pF and an
inverter) ran out. Run in the powerup bench for 20 us, not yet in ip/bias.spice:

=========================  ========  =========
quantity                   tt        ss_cold
=========================  ========  =========
trig clean from            9.5 us    14.5 us
timer ran out              18.7 us   after 20 us
fsout at rest at 20 us     1.6 mV    6.8 mV from final
=========================  ========  =========

It halves the time to a clean trigger but does not reach the limit. The
channels' charging current (about 2 uA each, 64 uA in all) sags the replica's
tap by 0.37 V through its 5.8 kOhm, so vbl_f still settles with about 2.3 us
rather than the channel's 1.7 us. At ss_cold vn itself needs about 8 us. The
release left a 1.3 mV step on vth at tt, the replica's offset from the main
divider, which then decays with the slow 12 us path. The change was left out
of the bias.
