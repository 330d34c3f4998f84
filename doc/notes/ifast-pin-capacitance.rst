Fast path: the preamp's ifast pin was eight times its estimate
==============================================================

The fast shaper's X node was sized with 60 fF for the preamp's ifast pin. The
preamp's fast cascodes (W = 18.8 um a cell, 46 cells) put 0.47 pF there. In the
whole channel at tt, A_1pe came out at 70 mV instead of 120 mV and the peaking
time at 14.6 ns (fast_tp).

Fix: fast cascodes of W = 6 um (the fast bank clips above its window anyway,
so it needs no wide cascode) and C_X cut from 0.25 to 0.05 pF. fast_tp now
gives 116 mV and 12.3 ns at tt, and stab_fast closes the loop on the real
preamp instead of a 60 fF stand-in.

Still open: the pin capacitance grows from 0.25 pF at code 0 to 0.39 pF at
code 15 (AC run on the preamp alone), so the fast amplitude at code 15 is 2.55
times that of code 0 rather than 2.875, although the charge ratio is right.
It is listed in signoff/pending.

The feedback capacitor was reduced later, for the peaking time at slow and hot
corners (fast-peaking.rst).
