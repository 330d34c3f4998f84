Preamp: fast cascode gates followed their sources
=================================================

The fast cascode gates were first switched through 1 um transmission gates,
with the cascode wells tied to their sources. The gates followed the sources
through the gate and well capacitances, and the fast bank's bandwidth fell to
32 MHz (4.5 ns mirror delay).

Fix: the wells at vdd, and a 4 um NMOS pass from each branch's gate to a bias
line decoupled by 1.8 pF: 78 MHz and 3.0 ns (design runs at tt).
