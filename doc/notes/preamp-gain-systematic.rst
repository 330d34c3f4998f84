Preamp: systematic gain-code error
==================================

The gain_ratio bench now reads the slow bank at 1 p.e. and 10 p.e. and the
fast bank at 0.5 p.e., each code over code 0 of the same bank and charge. With
the first circuit it gives 1.87 % at tt without mismatch (slow 1 p.e. 1.87 %,
fast 0.5 p.e. 1.82 %, slow 10 p.e. 1.41 %, all at code 15, schematic).

Causes
------

Each cause was isolated by holding X or Y with an ideal source, or by moving
the sinks or the cells of a bank onto a separate node held by a source and
copying their current into the output (one code per run, tt and ss_cold).

* The sink bias lines were shared by the input sink and both banks, and the
  enabled sinks' cascode gates hung on 1 um passes that barely conduct at
  ss_cold. The sink cascodes at X and Y sat in triode, so their gate-drain
  capacitance coupled the output swing into those lines: X moved the slow
  bank's sinks and Y moved the fast bank's. With X held, the slow error at
  ss_cold fell from -3.45 % to -1.6 %; with X and Y held both errors fell
  under 0.05 %. Decoupling sink_casc and sink_gate with 100 pF did not help,
  because the per-bit lines behind the passes stayed soft.
* At Y's rest of 0.23 V no cascoded sink is saturated: a cascoded 5/4 sink
  with its drain at 0.22 V still has 0.1 to 0.26 uS of output conductance,
  and its cascode in triode adds about 20 fF of gate-drain capacitance. The
  enabled sinks' share of Y's admittance grows with the code (0.43 pF to
  0.90 pF at 100 MHz, tt). Y at 0.31 V (vbl_s at 0.62 V in a copy of the
  bench) saturates them.
* The slow cells switched their cascode drain node (28 um device, about 17 fF)
  onto Y, so Y's capacitance also grew with the code (-0.9 % to -1.65 % at tt
  with the sinks moved off Y).
* The bench: with a 20 ns step bound the slow bank's ringing was integrated
  with errors of 0.5 % to 1.5 %. The deck now forces 1 ns breakpoints from
  30 ns before to 100 ns after each charge; figures then agree within 0.05 %
  with a 0.2 ns bound and reltol 1e-4. The run takes 2.3 min at tt.

Attempts
--------

All on a second circuit that is not in ip/preamp.spice yet, one code per run,
charges at 1, 0.5 and 10 p.e., tt unless said.

1. Fast bank summed at a node held by one common-gate PMOS that drives ifast,
   separate and filtered sink lines, steered sinks. The ifast pin became 0.043
   pF at every code (was 0.31 to 0.50 pF at 100 MHz) but the fast error rose
   to -1.6 % with X held: the sum node swung 36 mV at 1 p.e. and code 15, and
   short cascodes (L 0.35) passed it to the cells' drains (DIBL), where the
   lvt cells' 0.47 /V output sensitivity turned it into current. Raising the
   common gate's current to the whole unit (40 uA) and giving the output sink
   its own lines brought the fast bank to -0.19 % (tt) and -0.74 % (ff_cold)
   at 1 p.e. with X real.
2. A replica branch at the bank's own drain levels sets the fast sinks, and a
   replica input stage sets the quiet reference, so that cells and sinks
   match to 0.1 % and X's rest moves 0.2 to 1.6 mV between codes 0 and 15
   (was 10 mV). Each fast branch has a quiet stand-in (the same cell on the
   quiet reference) on swapped cascode lines, so the sum's standing current
   does not depend on the code at any instant of a load. Fast error at 0.5
   p.e.: -0.01 % tt, +0.25 % ss_cold, -0.08 % ss_hot, +0.02 % ff_cold.
3. Slow bank with two tracking cascodes a cell (the output cascode's drain
   stays on Y at every code), quiet stand-ins and fixed sinks for all 23
   cells, wide transmission gates (8 um) on the tracking lines (2 um ones lag
   6 ns at ss_hot and gave -1.6 % at 10 p.e.). With Y at 0.31 V: slow errors
   +0.23 % to +0.46 % at tt and ss_hot (1, 0.5 and 10 p.e.); with Y at 0.23 V
   the fixed sinks run in triode and the 10 p.e. error is +2.1 % (tt) and
   +2.5 % (ss_hot). In the full bench at tt (codes stepped in one transient)
   the fast bank reads -1.6 % at code 8 because the output current still
   recovers from the load 1 us later.

Since the slow-bank fix (doc/notes/preamp-slow-compression.rst) I0 and every
cell run at 1.2 bias units, and the bench without mismatch reads 2.55 % at tt
(fast 0.5 p.e.; slow 1 p.e. 2.46 %, slow 10 p.e. 1.92 %) and 7.53 % at ss_cold
(fast; slow 1 p.e. 5.65 %, 10 p.e. 2.82 %), drawn preamp. The sinks at X and Y
carry 3 uA at the same size and sit deeper in triode. On the schematic at
ss_cold, I0 at one unit brings the fast error back to 5.55 %, and 6 um sinks
at 1.2 units to 7.39 %.

Open: systematic error at most 0.3 % at every locked corner is not met. The
slow bank needs Y to rest near 0.3 V; the fast bank needs a load transient
that has settled within the bench's 1 us wait. The code-15 ratio sigma was not
reduced: the cells are still 9.4/0.75 um at 2.8 uA, and no 30-sample run was
made on the second circuit.
