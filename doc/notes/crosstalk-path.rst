Crosstalk: from channel a to channel b through the supply
=========================================================

The crosstalk bench puts 100 p.e. at code 15 into channel a while channel b,
on the same bias and the same supply, takes no charge. Channel b never fires,
but its fsout moves by a few millivolts at a's pulse. Every figure below is
from the crosstalk bench or a scratch copy of it, at tt unless a corner is
named, with the drawn preamp, fast shaper and comparator extracted.

What moves
----------

The aggressor draws its signal from vdd. At the peak of the 100 p.e. pulse
the supply current rises by 11.6 mA (2.9 ns wide at half height, 40 pC in
all), and the bench's 0.5 Ohm supply resistance turns that into a 5.8 mV dip
on vdd. Channel b's
fsout answers with a bipolar transient inside 20 ns of a's peak: 4.5 mV up,
then 1.8 mV down, and within 0.1 mV of rest by 1.05 us. It is not a baseline shift, and
the kick on vbl_f stays under 0.1 mV.

Path
----

Each shared line was held at its operating point by an ideal source on
channel b's pin alone, one at a time.

==============================================  ============  ============
Scratch copy (tt)                               b_shift_mv    b_toward_mv
==============================================  ============  ============
bench as it is                                  4.49          1.73
b's vn held                                     4.58          not read
b's vbl_f held                                  4.49          not read
b's vbl_s held                                  4.49          not read
b's vdd held                                    -0.06         not read
supply resistance 0.5 Ohm to 1 uOhm             0.006         not read
vn, vbl_f, vbl_s and vdd held on b              0.000         not read
b's preamp alone on a held supply               0.25          0.10
b's fast shaper alone on a held supply          4.44          1.68
b's comparator alone on a held supply           4.49          1.73
b's taps alone on a held supply                 4.49          1.73
==============================================  ============  ============

The slow shaper and the track-and-hold were not split out.

The coupling is the supply, and nearly all of it enters channel b through
its preamplifier. With b's preamp taken from its schematic, holding the
regulation amplifier's supply reads 1.42 mV (0.91 mV toward the threshold)
against 4.87 mV (2.00 mV), and holding the core's reads 4.04 mV (1.47 mV).
The regulation amplifier's load transistors have their gates (load_gate)
AC-coupled to the input and biased through a pseudo-resistor, so a fast dip
on vdd changes their source-gate voltage, moves the common-gate gate and
puts a charge into b's 5 pF input.

Measure
-------

b_shift_mv takes the larger side of fsout's excursion, and that side is away
from the threshold: fsout must fall below vth for the comparator to fire.
The bench now also prints b_toward_mv, the largest fall of fsout less vth_b
under its rest in the same window (0.99 to 2.5 us), and b_toward_31_mv, 31
times that. With vth_b held by the bench as the chip's threshold DAC would
hold it, b_toward_mv is the figure that counts against the 20 mV between
fsout's rest and the threshold.

=========  ===========  ==============  ===========  ================
Corner     b_shift_mv   b_shift_31_mv   b_toward_mv  b_toward_31_mv
=========  ===========  ==============  ===========  ================
tt         4.49         139             1.73         53.6
ss_cold    3.23         100             1.09         33.9
ss_hot     2.99         93              1.07         33.3
ff_cold    6.14         190             2.60         80.6
=========  ===========  ==============  ===========  ================

Scaled to 31 aggressors on one supply, channel b would still come within
20 mV of firing at every corner. The scaling assumes that all 31 draw their
peak through the same 0.5 Ohm.

Decoupling and supply
---------------------

On-chip decoupling does not help against this dip. A 100 p.e. pulse draws
40 pC from vdd in about 3 ns, so a capacitor beats the 0.5 Ohm only above
about 7 nF. With 100 pF, 300 pF and 1 nF on vdd b_toward_mv reads 1.729,
1.728 and 1.724 mV. A 1 nH bond wire in series raises it to 1.83 mV (1.79 mV
with 300 pF). Held to 20 mV for 31 aggressors by the supply alone, the
impedance that the channels share at these frequencies would have to stay
under 0.12 Ohm (ff_cold).

Proposed fix
------------

The fix belongs in the preamplifier (ip/preamp.spice), not in the bias or the
fast shaper. In a scratch copy with b's schematic preamp, a 30 x 30 um MIM
capacitor (about 1.8 pF) from load_gate to vdd keeps the regulation
amplifier's loads steady against the supply and brings b_toward_mv from
2.00 to 0.77 mV at tt (23.7 mV for 31 aggressors) and from 3.02 to 0.76 mV
at ff_cold (23.4 mV). It also divides the
input's AC coupling onto load_gate (0.8 pF) by about three, which weakens the
class-AB pull-up that lifts the common-gate gate in a large pulse. Neither
the preamp's own benches nor the chain were run with it, and the core's share
(1.47 mV with the regulation amplifier on vdd) is still to be found.
