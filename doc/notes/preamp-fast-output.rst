Preamp: fast output through a common gate
=========================================

In the first circuit the ifast pin grew from 0.31 pF to 0.50 pF at 100 MHz
between codes 0 and 15 (tt), most of it in the enabled sinks, whose cascodes
sat in triode at X and whose gate lines floated behind 1 um passes. An enabled
fast cell with ideal gate bias differs from a disabled one by only 0.2 fF.

In the second circuit (not in ip/preamp.spice yet) the fast bank's cascodes
feed a sum node held by one 40/0.35 lvt PMOS common gate that drives ifast;
the unit's 40 uA is its standing current and a 16-cell sink at ifast returns
it. The pin is 0.043 pF and 5 to 7 uS at 100 MHz at every code (tt).

Figures of that circuit with the fast shaper's values unchanged (fast_tp,
schematic): peaking time 9.60 ns (tt), 11.94 ns (ss_hot), 11.58 ns
(ff_hot_lowv); 1 p.e. at code 0 is 162.6 mV at tt. The amplitude ratio of
code 15 to code 0 is 2.65 (tt), 2.54 (ss_hot) and 2.05 (ff_hot_lowv), short of
2.875: the sum node rests only 0.25 V under the cells' drains, so at code 15 X
reaches the common gate's saturation edge (X can rise about 0.27 V at ss_hot)
before the clamp. C_X has to grow back toward the old pin's share of tau1
(fs_cx_w) so that X swings less, and the sum node needs more headroom, before
this target can be judged. Whole-channel power with it is 1.59 mW at tt; the
preamplifier alone draws 0.89 mW, over its 0.8 mW budget, because each fast
and slow branch carries a quiet stand-in (75 uA and 37.5 uA).

Code loads: the stand-ins keep the sum's standing current constant, but a
load of code 8 still leaves -3.3 uA on the fast output 5 ns after the load,
-1.1 uA at 100 ns and +0.26 uA at 600 ns (tt, gain_ratio deck). The fsout
excursion of single-bit loads through 1 kOhm was not measured.
