chctl: hit latch at ff_cold in the chain
========================================

In the chain bench, chctl's gate netlist (kit cells at transistor level, on
Vdig) loads codes 1 and 15 and latches trig. At tt, ss_cold and ss_hot it
worked, but at ff_cold (1.98 V, -20 C) both loads left hit set, hit then
missed every trigger (hit_errors 9) and code 1 read 54.5% off its gain (CI
run of commit a9d9584, chain bench).

Cause
-----

The fault is in the simulation, not in the netlist. A scratch copy of the
chain deck at ff_cold, saving g0 to g3, blank, the shift and count registers,
hit, trig and the logic inputs, shows all twelve registers on gain_clk
switching to 1 within one time step on the falling edge of the first clock
of the code-1 load (17.042 us). From there g held 0110 after the load
(gain 1.75, the 54.5%), blank stayed high and the count stood still, so no
trig could set hit again.

The same netlist driven by the chain's logic inputs alone repeats the fault
with the deck's 20 ns step limit, and also with 2 ns. With the step held to
0.2 ns it loads code 1 as 0001, blanks for eight gain_clk edges and loads code
15, exactly as the Icarus bench. A node of the kit's cells holds 1 to 4 fC
(no wiring or junction capacitance is in the kit's netlist), under ngspice's
default charge tolerance of 10 fC, so the step control does not follow the
cells. After each corner of a PWL edge the step grew to 0.6 ns across the
2 ns edge, and over such a step a register whose hold path runs through its
input multiplexer is solved as an almost static loop that can settle either
way. The netlist's own ngspice test showed the same at ff_cold with 0.5 ns
steps: a shift register missed a shift.

Nothing in the design's timing bears on it. In the fine-step run every input
meets its register by 20 ns on both sides of the clock edge, the logic inputs
swing to the same supply as Vdig, the clock phases and hit_clr last 20 ns and
reset is released 0.5 us before the first load. A trig that falls over 1, 20
or 100 ns leaves a cleared hit clear (gate netlist alone at ff_cold, 10 ps
steps), so a slow comparator edge does not race through the hit latch.

Attempts in scratch decks
-------------------------

Each row is the chain at ff_cold unless named otherwise.

================================================  ==========================================
Step control                                      Result
================================================  ==========================================
default, 20 ns limit (as in CI)                   code 1 reads 1.739, load_hits 2,
                                                  hit_errors 9
each logic edge drawn in ten pieces               code 1 0.13% off, load_hits 1, hit_errors
                                                  2: a 0.33 p.e. trig rising over 1 ns in
                                                  0.3 ns steps did not set hit, and a trig
                                                  that fell over 20 ns in 10 ns steps after
                                                  blanking set it
ten pieces, chgtol 1e-16                          clean at ff_cold (errors 0); at ss_cold
                                                  the code-1 load's kick rose trig in two
                                                  1.1 to 1.5 ns steps and set a blanked hit
ten pieces, reltol 1e-4                           load_hits 1 (the slow fall)
ten pieces, chgtol 1e-16 and reltol 1e-4          ss_cold load resolved in 30 ps steps,
                                                  hit stays clear
gear, trtol 1 or 3, xmu 0.3, junction areas       logic inputs alone, two-piece edges:
                                                  registers still flip at some edge
reltol 2e-4 to 5e-4, or chgtol 1e-15 to 1e-16     logic inputs alone, two-piece edges:
                                                  registers still flip at some edge
================================================  ==========================================

Fix
---

The chain deck (meas/chain_plan.py) now draws every edge of chctl's inputs
in ten pieces, so that ngspice's breakpoints hold the step near 20 ps through
the edge, and sets chgtol to 1e-16 and reltol to 1e-4 for the whole run.
The netlist's test (tests/test_logic.py) runs at tt and ff_cold with 0.1 ns
steps. The chain then reads, with the drawn core:

=========  =============  =========  ==========  ======  ==============
Corner     code1_err_pct  load_hits  hit_errors  errors  gain_100_10
=========  =============  =========  ==========  ======  ==============
tt         0.136          0          0           0       0.9614
ss_cold    0.112          0          0           3       0.8832
ss_hot     0.147          0          0           4       0.8388
ff_cold    0.103          0          0           0       0.9825
=========  =============  =========  ==========  ======  ==============

The errors left at ss_cold and ss_hot are held values off their code's line
(off_line), from the slow path's compression at 1.62 V. A corner takes two
to three times as long as with the default tolerances, 7 to 10 minutes here
against about 4.

The tighter tolerances move the chain's analog figures as well: at ff_cold
gain_100_10_c0 reads 0.9695 with the default tolerances, 0.9870 with reltol
1e-4, 0.9982 with chgtol 1e-16 and 0.9855 with both, and code 1 reads 0.13%,
0.04%, 0.55% and 0.10% off. At the default tolerances the chain's held values
are therefore not settled to better than about 3% in gain ratio, and the
slow_gain_100_10 row at ff_cold passes (0.9825) only with the tighter ones.
