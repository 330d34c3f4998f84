# bauxite-trigger: PMT readout channel with auto-trigger, SKY130 at 1.8 V

One readout channel for a multi-anode photomultiplier, in SKY130 at 1.8 V
(1.62 to 1.98 V, -20 to 85 C). It triggers on a third of a photoelectron
(53 fC, with 1 p.e. = 160 fC) and holds a linear measure of charges up to
100 p.e. It ports the OPERA ROC scintillator-tracker channel ("The OPERA ROC:
a front-end Read Out Chip for the OPERA Scintillator Tracker", sections 2.1 to
2.3) from 0.8 um BiCMOS at 5 V to MOS at 1.8 V. The heart of it is the
variable-gain current-mirror preamplifier: a low-impedance common-gate input
whose PMOS mirror feeds two output banks, each a fixed unit branch plus
branches of 1, 1/2, 1/4 and 1/8 switched by four gain pins, for gains of 1 to
2.875 in steps of 1/8.

```
  bias (one a chip): constant-gm core, start-up, vbl_f, vbl_s --- vn, vbl_f, vbl_s ---> other channels
            |
 roc_channel|  taps: the channel's own 10 uA sinks from vn, one a block
            v
 PMT anode  +--------+ ifast +-----------------------+ fsout +------+
 3 ns FWHM  |        |------>| fshaper: X (clamped), |------>| comp |--> trig
 || 5 pF -->| preamp |       | C_c + R_in, CR-RC     | vth ->|      |   (vth referred to vbl_f)
    in      | reg.CG |       +-----------------------+       +------+
 g0..g3 --->| mirror | islow +-----------------------+ ssout +----------------+
            | banks  |------>| sshaper: Y, MFB,      |------>| th: TG, 2 pF,  |--> qout
            +--------+       | CR-RC2, peak ~170 ns  |       | unity buffer   |   (5 pF)
                             +-----------------------+       +----------------+
                                                                    ^ hold
```

The bias is one a chip and is shared by every channel; each channel draws its
block currents through its own taps, so its bias mismatch is its own. The
threshold vth is given relative to vbl_f, as the chip's one threshold DAC
takes vbl_f as its reference. Every block is a hand-written SPICE subcircuit
of kit devices in `ip/`. The preamplifier, fast shaper and comparator form the
drawn core (`layout/core.py`, klayout.db), and the benches simulate their
extracted netlists (capacitance only); the bias, taps, slow shaper and
track-and-hold are simulated from their schematics with estimated wire loads.

![drawn core](doc/core.png)

The picture is made by `make layout` (layout/core.py) from the drawn cells:
preamp (249 x 433 um, common-centroid mirror array with a dummy ring and a
strapped gate line), fshaper (98 x 230 um, with its baseline restorer) and
comp (30 x 121 um).

## Results

Figures from the last CI run of `make check` on a clean clone, at the typical
corner (tt, 1.8 V, 27 C) and the worst of the four locked corners (ss_cold:
ss, 1.62 V, -20 C, high passives; ss_hot: ss, 1.62 V, 85 C, high passives;
ff_cold: ff, 1.98 V, -20 C, low passives). "Extracted" means that the drawn
core (preamp, fshaper, comp) ran from its extraction, with the other blocks on
their schematics. Each figure comes from the bench named;
`signoff sim signoff/channel.toml BENCH --corner tt` repeats one. Everything
unmet is listed, with its figure and its attempts, in `signoff/pending`.

| row | limit | tt | worst of four corners | netlists | bench |
|---|---|---|---|---|---|
| trigger on 53 fC, codes 0 and 15 | at least 1 | 1, 1 | 1, 1 at every corner | extracted core | trigger |
| silent for 1 us, codes 0 and 15 | 0 | 0, 0 | 0, 0 at every corner | extracted core | trigger |
| fast peaking time, 1 p.e. | 15 ns (stretch 10) | 11.92 ns | 14.70 ns (ss_hot) | extracted core | fast_tp |
| gain-code ratio error, 30 mismatch samples | 3% | 1.75 to 5.06%, 21 samples over (pending) | tt only | extracted core | gain_ratio |
| gain-code ratio error, no mismatch | 3% | 2.61% | 7.56% (ss_cold, pending) | extracted core | gain_ratio |
| threshold spread, channel a, sigma of 30 | 0.025 p.e. | 0.0173 p.e. | tt only | extracted core | thr_spread |
| fast noise at code 15 | 0.02 p.e. | 0.0142 p.e. | 0.0156 p.e. (ss_hot) | extracted core | fast_noise |
| slow linearity, 1 to 100 p.e. | 2% FS (model) | 0.084% | 0.456% (ss_hot) | model from extracted blocks | model |
| model against transistors, 10 p.e. | 3% | 0.20% | 0.26% (ff_cold) | model and extracted blocks | model |
| idle power, codes 0 and 15 | 2 mW | 1.74 mW | tt only | extracted core | power |
| whole channel, tt | 0 errors | 0 | tt only | extracted core | chain |
| whole channel, every corner | 0 errors | 0 | 0 at every corner | extracted core | chain |
| preamp regulation loop | 45 deg | 69.1 deg | 61.4 deg (ff_cold) | schematic | stab_pre |
| fast OTA loop | 45 deg | 75.5 deg | 72.3 deg (ff_cold) | schematic | stab_fast |
| slow OTA loop | 45 deg | 76.1 deg | 71.4 deg (ff_cold) | schematic | stab_slow |
| track-and-hold buffer | 45 deg | 69.8 deg | 65.6 deg (ff_cold) | schematic | stab_buf |
| bias start-up, 32 channels' load | 0.95 | 1.000 | 1.000 at every corner | schematic | startup |
| chctl bench failures, unknown after reset | 0, 0 | 0, 0 | no corner | RTL (Icarus) | logic |
| chctl slack at slow and fast, 5% derate; route violations | 0 ns, 0 | 0.441 ns, 0.181 ns, 0 | slow and fast Liberty | routed (stock ORFS, sky130hd) | flow |

Project rows beside the specification's (signoff/channel.toml):

| row | limit | tt | worst of four corners | bench |
|---|---|---|---|---|
| fast undershoot after 1 p.e. | 10% | 5.65% | 5.87% (ss_hot) | fast_tp |
| fast amplitude ratio, code 15 over 0, off 2.875 | 3% | 10.7% | 15.0% (ss_cold, pending) | fast_tp |
| slow gain, 100 over 10 p.e. | at least 0.98 | 0.993 | 0.9805 (ss_hot) | chain |
| 0.33 p.e. fires 200 ns after 100 p.e. | 1 | 1 | 1 at every corner | chain |
| held full scale over the hold buffer's floor | 50 mV | 146.1 mV | 66.2 mV (ff_cold) | chain |
| code 1 loaded through chctl, gain off 1.125 | 3% | 0.126% | 0.161% (ss_hot) | chain |
| hits latched during a code load | 0 | 0 | 0 at every corner | chain |
| model at 50 p.e., between fitting points | 3% | 0.10% | 0.25% (ss_hot) | model |
| ready after a first 1 us supply ramp, 32 channels | 10 us | 4.0 us | 8.0 us (ss_cold) | powerup |
| channel b's triggers, 100 p.e. into channel a | 0 | 0 | 0 at every corner | crosstalk |

The drawn blocks have their own configurations, each with DRC (KLayout and
Magic), LVS and one row on the block alone, run on the extraction:
signoff/preamp.toml (gate_line_pole, at least 70 MHz), signoff/fshaper.toml
(fshaper_peaking, the shaper alone on a 1 p.e. current, at most 10 ns) and signoff/comp.toml
(comp_delay, at most 10 ns at 10 mV overdrive). signoff/crossings.toml keeps
the cases that failed at the crossing corners (doc/crossings.rst). Four faults
are planted, each a patch applied to a copy: F1 (tests/faults/f1_fast_feedback_cap.patch,
caught by pm_fast), F2 (f2_slow_bank_twice.patch, the slow bank sized twice,
caught by the model's slow_linearity), F3 (f3_mirror_unit_width.patch, caught
by LVS) and F4 (f4_gain_shift_reversed.patch, the gain register shifting the
wrong way, caught by logic_bench).

`make layout` also runs layout/implants.py on the three GDS files: it fails
on any diffusion or tap that lies under neither nsdm nor psdm, a rule of the
kit that the DRC decks run by the sign-off command do not report. The drawn
core has none; tests/test_layout.py checks it on known shapes and on a copy
drawn with fault L1 (tests/faults/l1_tap_column_implant.patch, the end tap
columns' implant stopping short of the tap bar), where it finds 8 pieces in
fshaper and 24 in preamp (both in the CI run of commit 4670cf7).

The datasheet, doc/datasheet.rst, gives the pins, the gain codes, how to load
a code and set the threshold and hold, every row at every corner
(doc/results.rst, generated by `make datasheet` from the run above), the main
curves and what changed from the OPERA ROC's bipolar channel.

Other figures of the same run: A_1pe = 116.2 mV at code 0 and 298.4 mV at
code 15 at tt (fast_tp, extracted core); the channel-to-channel part of the
threshold, (thr_a - thr_b)/sqrt(2), has a sigma of 0.016 p.e. over the same
30 samples (thr_spread, thr_diff_pe); channel b's fsout falls 1.1 to 2.8 mV
toward its threshold when channel a takes 100 p.e. (crosstalk, b_toward_mv),
which is 33 to 88 mV for 31 aggressors (pending, doc/notes/crosstalk-path.rst); the chain sees trig rise during the
loads of codes 1 and 15 (load_triggers, printed), and chctl's blanking keeps
them out of the hit latch.

![whole channel at tt](doc/channel_tt.png)

The plot is made by meas/plot.py (`make` runs it after the chain bench) from
the chain bench at tt of the CI run above, with the drawn core extracted.

## Use

    make          # whole channel at tt: trigger times, held values, doc/channel_tt.png
    make check    # tests, then signoff run on every configuration in signoff/, then signoff/pending
    make crossings  # outside CI: the shortest benches and the chain at seven crossing corners
    make datasheet  # outside CI: doc/fig and doc/results.rst from the last signoff run of channel.toml

`make check` is the test command; `.ci/run` installs what it needs (Python
packages numpy, scipy, matplotlib and pytest) and calls it. Every figure above
comes from the clean-clone CI run of commit 6551a21 (empty HOME), which
passed (exit 0) in 3038 s on 8 cores: SIGNOFF OPEN for channel (spec 1864 s,
faults 198 s; the three misses are listed) and crossings (863 s), SIGNOFF
PASS for comp, fshaper and preamp. That is over the 30 minutes that CI is
meant to take: the chain bench now runs chctl's cells with a tight charge
tolerance (doc/notes/chctl-ff-cold-hits.rst) at eleven corners across the two
configurations, and the 32-channel power-up bench runs at four.

The project needs the sign-off command `signoff` on the PATH, with ngspice and
the SKY130 kit under PDK_ROOT. Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one block a file: bias (one a chip), taps, preamp, fshaper, comp, sshaper, th, and roc_channel |
| layout/ | core.py, the klayout.db script that draws preamp, fshaper and comp into build/gds; implants.py, the check that every diffusion and tap lies under nsdm or psdm |
| benches/ | ngspice decks, one a bench, and crossings.toml, the crossing corners; chain.sp and gain_ratio.sp are generated by meas/chain_plan.py and meas/gain_plan.py |
| meas/ | measurements on the benches' waveforms (Python, numpy), run by the sign-off command after a deck |
| tests/ | pytest tests of the measurements, of the decks' control code and of layout/implants.py; tests/cases/ holds the inputs they use, tests/faults/ the planted faults |
| signoff/ | channel.toml with the locked limits channel.limits.toml; crossings.toml; preamp.toml, fshaper.toml and comp.toml for the drawn blocks; pending |
| rtl/ | chctl.sv (gain register, update latch, hit latch with blanking), its Icarus benches, logic.sh and netlist.sh (gate netlist of the kit's cells for the chain) |
| flow/ | chctl.sh and its configuration: chctl through the stock ORFS sky130hd flow, then timing at the slow and fast corners |
| model/ | roc_channel.va, the Verilog-A model (OpenVAF); meas/model.py fits it at the corner |
| doc/ | datasheet.rst with results.rst and fig/, design_review.rst, crossings.rst (the crossing runs), and notes/ with one note for each design failure met |
