Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part
in it and read only the specification and the plan. A second review of the plan
added three cases (C1 to C3). The first circuit was then reviewed in the same
way (D1 to D14), and the plan's changes after it were checked once more (E1 to
E5); those two rounds are at the end, followed by G1, four statements of the
documents that lacked their conditions. The table keeps each failing case, its
severity, what was done, and the test or run that covers it now. "Not built yet"
means the part is listed in signoff/pending.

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


Second round: the first circuit
-------------------------------

The first circuit was reviewed by three reviewers with no part in it, one on
ordinary operation, one on limits and mode changes, one on the benches'
honesty. The plan was changed where it was at fault (a shared bias, a
channel-to-channel threshold, the gain row at every corner), and that change
was checked by one more reviewer (E1 to E5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 36 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - gain_ratio read the slow bank only at 10 p.e., where its cells run well
       above their quiescent current; at small charge a cell has 5.3% current
       sigma and the worst of 30 samples lands near 3.7%.
     - high
     - The gain bench reads the slow bank at 1 p.e. as well as at 10 p.e., and
       the fast bank at 0.5 p.e. A second preamplifier (separate sink lines,
       common-gate fast output, steered stand-ins) was built in scratch decks
       and does not hold at tt yet, so the first circuit stays; the row is open
       with its figures and attempts (doc/notes/preamp-gain-systematic.rst,
       signoff/pending).
     - gain_ratio (30 samples) and gain_ratio_corners; tests/test_gain.py.
   * - D2
     - Nominal code-15 error of -1.5% (slow) to -5.7% (fast, ss_cold): the
       enabled branches' admittance against Y and X, with the islow sinks'
       cascodes in triode at Y's 0.23 V rest. The slow gain falls 11% from 10
       to 100 p.e. at ss_hot.
     - high
     - Causes isolated (shared sink lines coupling X and Y into each other's
       bank, Y too low for a cascoded sink, cell drains switched onto Y); three
       attempts each on the systematic error and on the compression are
       recorded in doc/notes/preamp-gain-systematic.rst and preamp-slow-
       compression.rst. C_Y went from 20.7 to 25.9 pF, so Y moves 20% less at
       100 p.e. The compression is mended in the drawn preamp: wide slow
       cascodes, the tracking copy's cascode gate at vss with a tripled
       mirror, and a follower AC-coupled to the gate line that pulls slow_casc
       down at a large edge. The chain's 100/10 p.e. slow gain is 0.9805 to
       0.993 at the four locked corners. The systematic code error is still
       open, and worse (7.5% at ss_cold) since I0 went to 1.2 bias units to
       keep the gate-line pole over 70 MHz; gain_ratio_corners is in
       signoff/pending with its figures.
     - gain_ratio_corners; chain (gain_100_10 per code, project row
       slow_gain_100_10 at 0.98).
   * - D3
     - thr_spread copied each sample's own vbl into vth, hiding about 0.12 p.e.
       of spread.
     - high
     - One bias a chip (ip/bias.spice) and a channel's own taps
       (ip/taps.spice); vth is referenced to the shared vbl_f. thr_spread runs
       two channels on one bias under one threshold, searched in the same
       transients, and prints thr_pe (channel a's whole threshold) with
       thr_diff_pe beside it.
     - thr_spread (30 samples, drawn core extracted).
   * - D4
     - An estimate of the layout's capacitance takes fast_tp to 14.95 ns at
       ss_hot and 15.24 ns at ff_hot_lowv.
     - high
     - The core is drawn (layout/core.py) and fast_tp runs on its extraction:
       14.70 ns at ss_hot with the slow-bank change and the baseline restorer
       (fshaper_tp and gate_line_pole are the blocks' own rows). The 13.5 ns
       schematic target was not reached.
     - fast_tp on the extracted core at every locked corner, and at the
       crossings (signoff/crossings.toml).
   * - D5
     - After 100 p.e. fsout stays 36 to 50 mV high 200 ns later and 0.33 p.e.
       is lost.
     - medium
     - A replica-biased clamp on X brings the offset to 15 to 17 mV; 0.33 p.e.
       at code 0 still falls 3 to 5 mV short. Three clamp attempts are recorded
       (doc/notes/fshaper-overload-recovery.rst). A baseline restorer in the
       fast shaper, drawn, returns the overload charge around C_c, and 0.33 p.e.
       fires 200 ns after 100 p.e. at both codes and every locked corner
       (doc/notes/fshaper-baseline-restorer.rst).
     - chain (recovered), project row fast_recovery.
   * - D6
     - The ifast pin grows with the code, so the fast amplitude ratio at code
       15 is 2.29 to 2.46 instead of 2.875.
     - medium
     - A project row holds the ratio within 3%. The second preamplifier's
       common-gate output gives a 0.043 pF pin at every code, but it is not in
       the circuit yet; the row is open (doc/notes/preamp-fast-output.rst).
     - fast_tp (amp_ratio_err_pct), project row fast_amplitude_ratio.
   * - D7
     - A single-bit code load fires the trigger.
     - high
     - chctl blanks its hit latch for 8 gain_clk cycles after a load. The
       steering lines are not stiffened, so trig still rises during a load
       (load_triggers, printed), but no hit is latched. The chain's step
       control follows the kit cells (doc/notes/chctl-ff-cold-hits.rst).
     - chain with chctl's gate netlist: load_hits, project row code_load_hits
       at every corner; chctl_tb (a trig during and after blanking).
   * - D8
     - A reversed register or port list passes every bench that uses only codes
       0 and 15.
     - medium
     - g0 g1 g2 g3 in every port list. The chain loads codes 0, 1 and 15
       serially through chctl's gate netlist, and code 1 must read 1.125 times
       the slow gain of code 0 at 40 p.e. (a reversed register reads code 8).
     - chain (code1_err_pct, project row code_one_gain); logic_bench and fault
       F4 (register shifting the wrong way).
   * - D9
     - No bench powers up the whole channel; at ss_cold trig was stuck high for
       7.6 us.
     - medium
     - The powerup bench ramps the supply in 1 us with 32 channels on the
       bias and sends 0.33 p.e. every microsecond. It finds the cause: each
       channel's 500 kOhm, 3.4 pF fast reference filter on vbl_f (109 pF over
       32 channels). Each channel now bypasses its vblf and gx filters until
       its own timer runs out, and the bias drives vbl_f through a follower
       from a copy of its baseline stack; ready in 4.0 to 8.0 us at the four
       locked corners (doc/notes/bias-powerup-load.rst).
     - powerup (project row powerup_ready).
   * - D10
     - fast_tp returned a window's edge as its peak, so the twice-
       differentiated shape passed.
     - high
     - An extremum on a window's edge is an error; a project row bounds the
       undershoot at 10%; the R1 shape is a test case that reads 29% and fails.
     - fast_tp (project row fast_undershoot); tests/test_meas.py.
   * - D11
     - A_1pe was a raw-sample minimum and differed by 3% between benches.
     - low
     - Every peak is read by one parabola routine (meas.signal.extremum), and
       the calibration by meas.calibration, with the comparator at its working
       threshold (doc/notes/bench-calibration.rst).
     - tests/test_meas.py; trigger, fast_tp, chain and fast_noise agree on
       A_1pe.
   * - D12
     - Crossing cases that failed once were not kept as rows.
     - medium
     - signoff/crossings.toml, a project configuration at the seven crossing
       corners with the rows that failed there (startup, pm_buffer,
       fast_peaking), run by CI.
     - signoff run signoff/crossings.toml; make crossings (doc/crossings.rst).
   * - D13
     - The slow peak moves from 120 to 207 ns against a hold at 160 ns, and 100
       p.e. at code 15 falls under the buffer's floor at ff_cold.
     - medium
     - The chain finds the slow peak at each corner and places its holds there.
       C_Y 25.9 pF keeps the held full scale 74 mV over the floor at ff_cold
       (doc/notes/sshaper-window-floor.rst).
     - chain (project row slow_floor_margin, 50 mV).
   * - D14
     - The chain's code 0 had four charges, the deck-against-plan test could
       not fail, and the stability benches used ideal bias currents and RC
       loads.
     - medium
     - Six charges at both codes and a line per code; the tests compare the
       committed decks with their plans before anything regenerates them; the
       stability benches take the real bias and taps and their real next stage
       (stab_slow keeps a 0.5 pF stand-in for the preamp pin, doc/notes/bench-
       stability-loads.rst).
     - chain; tests/test_chain.py, tests/test_gain.py; stab_pre, stab_fast,
       stab_slow, stab_buf; tests/test_loop.py and tests/test_ngspice.py (known
       answers of the phase-margin reading and the threshold search).
   * - E1
     - With one fixed threshold the shared vbl_f's sigma moves every channel
       together, and printing only the pair's difference would hide it.
     - high
     - vth is referenced to vbl_f; thr_pe is channel a's whole threshold and
       the difference is printed beside it.
     - thr_spread.
   * - E2
     - The changed benches were not costed.
     - high
     - Each addition was timed on its first run: the two-channel thr_spread
       takes 77 s a sample and the gain bench about 4.4 min a corner on the
       drawn preamp (with KLU); the chain 60 to 70 s a corner. The README keeps
       the CI run's wall time. The chain later took several minutes a corner,
       once chctl's gate netlist was in it and its tolerances were tightened
       for the kit cells.
     - README (CI wall time).
   * - E3
     - islow cannot be held by the slow OTA during a 3 ns pulse.
     - high
     - Y stays a passive node with C_Y as its reservoir; the fixes are at Y's
       rest level and impedance and at the slow cascode line (D2).
     - gain_ratio_corners; chain (gain_100_10).
   * - E4
     - Six held values with 5% compression sit within 1.1% FS of their line,
       and the model is compared at 10 p.e. only.
     - medium
     - The chain prints the 100/10 p.e. slow gain at each code, held at 0.98 by
       a project row; a test shows that a 10% droop fails it while the line
       alone passes 5%. The model is fitted at 1, 3, 20, 30 and 100 p.e. and
       checked against the transistors at 10 p.e. and at 50 p.e., which lies
       between fitting points.
     - chain, tests/test_chain.py; model (peak10_err_pct, and check_err_pct
       held by the project row model_compression); fault F2.
   * - E5
     - The shared bias was benched with one channel's load, and a 100 p.e. hit
       kicks vbl_f.
     - medium
     - startup and powerup carry 32 channels on vn, vbl_f and vbl_s as
       instances. The crosstalk bench puts 100 p.e. at code 15 into one of two
       channels: the other stays silent and moves by 3 to 6 mV, which scaled
       to 31 aggressors exceeds the threshold gap. The path is the supply:
       channel a's 11.6 mA peak dips the bench's 0.5 Ohm supply, which reaches
       channel b's fsout mostly through its preamp's regulation amplifier
       (doc/notes/crosstalk-path.rst). Not mended.
     - startup (32 channels); crosstalk (project row crosstalk_quiet, and
       crosstalk_31_aggressors in signoff/pending).
   * - G1
     - Ready times hold only for a first power-up; trig misses charges after a
       multi-branch code load; vth's drive was unstated; pm_preamp was labelled
       extracted.
     - low
     - Datasheet and README state each; the label is schematic.
     - datasheet; doc/results.rst.
