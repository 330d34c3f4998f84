Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part
in it and read only the specification and the plan. A second review of the plan
added three cases (C1 to C3). The table keeps each failing case, its severity,
what was done, and the test or run that covers it now. "Not built yet" means the
part is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The fast shaper drawn as X, then C_c straight into the OTA's virtual
       ground, differentiates twice: the peak falls at t = 0 with a 13.5%
       undershoot, and a 2 ns peaking time would pass on the wrong shape.
     - high
     - R_in in series with C_c (tau_c = 100 ns), so the active stage is a
       plain low pass and the whole is a unipolar CR-RC.
     - fast_tp prints the undershoot beside tp_ns.
   * - R2
     - R_X, C_X, R_Y, C_Y returned to vbl_f and vbl_s: 100 p.e. at code 15
       moves vbl_s by about 0.7 V, and 1 p.e. at code 15 moves vbl_f past
       the gap to vth.
     - high
     - Signal currents return to vss. The rest levels come from standing
       currents (X) and from the OTA's own output branch (Y). vbl_f and vbl_s
       feed gates only, each through an RC filter.
     - chain prints vbl_excursion_mv; trigger's false_hi.
   * - R3
     - X at rest at vbl_f (0.9 V or more) has 0.35 V to rise at ss_cold and
       1.62 V: the fast path clips near 1 p.e. at code 0.
     - medium
     - X rests near 0.37 V with about 0.85 V to rise.
     - fast_tp at code 15; trigger at ss_cold (corner runs).
   * - R4
     - gain_ratio integrating ifast at 10 p.e. reads a clipped X and gives a
       ratio near 1 on a correct mirror.
     - high
     - islow integrated at 10 p.e., ifast at 0.5 p.e., each into its real
       next stage, the pre-pulse current subtracted.
     - gain_ratio (meas/gain_ratio.py).
   * - R5
     - Preamp current grows with the code; a power bench at code 0 reads low.
     - high
     - Banks scaled below the input current and current-steered, so the
       supply current does not change with the code; power is measured at
       codes 0 and 15.
     - power prints p0_mw and p15_mw.
   * - R6
     - The mirror's 3% cells on the gate line at 40 uA give a 47 to 65 MHz
       pole, not 80 MHz.
     - high
     - The trade is made with numbers in the preamp's header: input current,
       unit cell, gate-line capacitance, pole and power.
     - gain_ratio, fast_tp, stab_pre, power.
   * - R7
     - Poles summed as squares: the peaking budget was optimistic and
       fast_peaking fails at ss.
     - high
     - tau1 near 5 ns and tau2 2.8 ns; the budget adds the preamp's and the
       OTA's delays (doc/notes/fast-peaking.rst).
     - fast_tp at every corner; the extracted run is not built yet.
   * - R8
     - 1 p.e. at code 15 overran a 0.4 V window.
     - high
     - A_1pe = 138 mV at code 0 (tt); 1 p.e. at code 15 gives 289 mV at
       ss_cold, inside its 0.45 V window, and 378 mV at ff_cold.
     - fast_tp prints both amplitudes.
   * - R9
     - Shifting a new code straight onto the pins passes intermediate codes;
       a skew between a bank and its sink dumps charge into X and fires the
       trigger.
     - medium
     - Current-steered banks with sinks switched by the same bit; an update
       latch in chctl.
     - chain prints load_triggers with the pins driven directly; chctl is not
       built yet.
   * - R10
     - startup had only a lower limit, so a start-up branch that still leaks
       into the core passed.
     - medium
     - A forced start of the core alone (start-up branch left out) is the
       reference; the figure is the worst of min(I/I_f, I_f/I) over ramps of
       1 us and 1 ms.
     - startup.
   * - R11
     - The chain ran charges in rising order, so no small pulse followed a
       large one.
     - medium
     - Sequence 10, 100, 0.33, 1 p.e. at each code; 0.33 p.e. 200 ns after
       each 100 p.e. is printed, not counted.
     - chain (recovered).
   * - R12
     - Bisection and 16 separate code runs made the mismatch rows too long for
       CI.
     - medium
     - thr_spread closes a bracket by secant steps with bisection as a
       fallback; gain_ratio steps the 16 codes in one transient.
     - CI wall time in the README.
   * - C1
     - With four charges the 100 p.e. point has a leverage near 1, so a 20%
       loss at 100 p.e. stays within 2% of the line and the chain passes.
     - high
     - 40 and 70 p.e. added at code 15, so a compression at the top shows as
       a curve. The model's preamp runs must include the real fshaper; the
       model is not built yet.
     - chain; model not built yet.
   * - C2
     - The crossings never pair passives against transistors: ss with low R
       and C and ff with high R and C are not run, and the constant-gm bias
       moves most there.
     - medium
     - benches/crossings.toml adds ss with low passives (-20 and 85 C,
       1.62 V), ff at 85 C and 1.62 V with high and low passives, ff cold with
       high passives and tt with both. The first run found a start-up leak
       (ff_cold_rchigh), a buffer off at the bottom of its window (ff, 85 C,
       1.62 V) and a fast peaking time of 15.6 ns; each was mended in the
       circuit and every row holds at the seven corners (doc/crossings.rst).
     - make crossings (outside CI, as the specification asks).
   * - C3
     - The gain bit order is not fixed, and the only joined test uses codes
       0000 and 1111, which read the same reversed.
     - medium
     - The preamp and roc_channel take g0 to g3 in the same order, and chctl
       is to shift g3 in first. chain is to load code 1 through chctl and
       check a gain of 1.125.
     - not built yet (chctl listed in pending).
