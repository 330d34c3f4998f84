chctl: hit latch at ff_cold in the chain
========================================

In the chain bench, chctl's gate netlist (kit cells at transistor level)
loads codes 1 and 15 cleanly at tt, ss_cold and ss_hot: code 1 reads within
0.15% of 1.125 and no load leaves hit set. At ff_cold (1.98 V, -20 C) both
loads leave hit set, hit then stays clear through every later charge although
trig fires on each, and code 1 reads 54.5% off its gain (CI run of commit
a9d9584, chain bench). trig rises six times during the two loads at ff_cold,
against two to three at the other corners, so the load's kick on the fast
shaper may still be ringing when the 8-edge blanking (320 ns with the bench's
40 ns gain_clk) ends. That would explain the stray hit, but not a hit latch
that no longer sets, nor the wrong code-1 gain, which point at the load
itself. The Icarus benches pass, and the netlist's own ngspice test passes at
tt only.

Cause not found and not fixed. The rows code_one_gain and code_load_hits are
listed in signoff/pending. The next step is the netlist's ngspice test at
ff_cold, and the chain's g0 to g3 and blank waveforms at ff_cold.
