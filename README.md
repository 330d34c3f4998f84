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
          bias: constant-gm reference with start-up; 10 uA to each block, vbl_f, vbl_s
            |
 PMT anode  v        ifast  +----------------------+ fsout  +------+
 3 ns FWHM  +--------+----->| fshaper: X node, C_c |------->| comp |--> trig
 || 5 pF -->| preamp |      | + R_in, CR-RC 5 ns   |  vth ->|      |
    in      | reg.CG |      +----------------------+        +------+
 g0..g3 --->| mirror | islow +---------------------+ ssout +----------------+
            | banks  |------>| sshaper: Y node,    |------>| th: TG, 2 pF,  |--> qout
            +--------+       | MFB, CR-RC2, 160 ns |       | unity buffer   |   (5 pF)
                             +---------------------+       +----------------+
                                                                  ^ hold
```

Every block is a hand-written SPICE subcircuit of kit devices in `ip/`, with
junction areas and estimated wire loads; `ip/roc_channel.spice` joins them.

## Results

Figures on the schematic netlists from the last CI run on a clean clone
(`make check`, which runs `signoff run signoff/channel.toml`): the typical
corner (tt, 1.8 V, 27 C) and the worst of the four locked corners (tt;
ss_cold: ss, 1.62 V, -20 C, high passives; ss_hot: ss, 1.62 V, 85 C, high
passives; ff_cold: ff, 1.98 V, -20 C, low passives). Each figure comes from
the bench named; `signoff sim signoff/channel.toml BENCH --corner tt` repeats
one. Whatever is unmet is listed, with its figure, in `signoff/pending`.

| row | figure | limit | tt | worst of four corners | bench |
|---|---|---|---|---|---|
| trigger on 53 fC, codes 0 and 15 | trigger.fires_lo, fires_hi | at least 1 | 1, 1 | 1, 1 at every corner | trigger |
| silent for 1 us, codes 0 and 15 | trigger.false_lo, false_hi | 0 | 0, 0 | 0, 0 at every corner | trigger |
| fast peaking time, 1 p.e. | fast_tp.tp_ns | 15 ns extracted (stretch 10) | 11.2 ns | 13.8 ns (ss_hot) | fast_tp |
| gain-code ratio error, every sample | gain_ratio.err_pct | 3% | 0.87 to 3.07% over 30 samples, one over (pending) | tt only | gain_ratio |
| threshold spread, untrimmed | thr_spread.thr_pe, sigma | 0.025 p.e. extracted | sigma 0.0175 p.e. over 30 samples | tt only | thr_spread |
| fast noise at code 15 | fast_noise.noise_pe | 0.02 p.e. | 0.0130 p.e. | 0.0143 p.e. (ss_hot) | fast_noise |
| slow linearity, 1 to 100 p.e. | model.lin_pct_fs | 2% FS (model) | model not built (pending) | | model |
| model against transistors | model.peak10_err_pct | 3% | model not built (pending) | | model |
| idle power, codes 0 and 15 | power.p_mw | 2 mW | 1.32 mW | tt only | power |
| whole channel, tt | chain.errors | 0 | 0 | tt only | chain |
| whole channel, every corner | chain.errors | 0 | 0 | 0 at every corner | chain |
| preamp regulation loop | stab_pre.pm_deg | 45 deg | 81.4 deg | 69.4 deg (ss_cold) | stab_pre |
| fast OTA loop | stab_fast.pm_deg | 45 deg | 67.8 deg | 63.7 deg (ff_cold) | stab_fast |
| slow OTA loop | stab_slow.pm_deg | 45 deg | 76.7 deg | 73.7 deg (ff_cold) | stab_slow |
| track-and-hold buffer | stab_buf.pm_deg | 45 deg | 69.5 deg | 64.5 deg (ff_cold) | stab_buf |
| bias start-up | startup.i_ratio | 0.95 | 1.000 | 1.000 at every corner | startup |
| chctl logic, reset, flow | logic.*, flow.* | 0 failures, slack 0 | not built (pending) | | logic, flow |

Other figures of the same runs: A_1pe = 141 mV at code 0 and 346 mV at code 15
at tt (fast_tp), undershoot 7.8% of the peak at tt and 8.1% at ff_cold
(fast_tp); the chain's held values lie within 0.33% of full scale of their
line at tt, and within 1.52%, 1.996% and 0.25% at ss_cold, ss_hot and ff_cold
(chain, worst_line_pct_fs; the chain counts more than 2% as an error), with a
code-15 to code-0 gain of 2.83 at tt. Slow full scale is 0.56 V for 100 p.e.
at code 15 at tt (chain). The fast peaking time and the threshold spread are
rows on the extracted core; the core is not drawn yet, so their figures here
are on the schematic. The same benches at seven crossing corners, outside CI,
are in doc/crossings.rst (`make crossings`).

![whole channel at tt](doc/channel_tt.png)

The plot is made by `make` from the chain bench at tt (schematic netlists).

## Use

    make          # whole channel at tt: trigger times, held values, doc/channel_tt.png
    make check    # tests, then signoff run on every configuration in signoff/, then signoff/pending
    make crossings  # outside CI: the shortest benches and the chain at seven crossing corners

`make check` is the test command; `.ci/run` installs what it needs (Python
packages numpy, scipy, matplotlib and pytest) and calls it. The last CI run on
a clean clone (the run whose figures are above) took 865 s.

The project needs the sign-off command `signoff` on the PATH, with ngspice and
the SKY130 kit under PDK_ROOT. Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one block a file: bias, preamp, fshaper, comp, sshaper, th, and roc_channel |
| benches/ | ngspice decks, one a bench, and crossings.toml, the crossing corners; chain.sp and gain_ratio.sp are generated by meas/chain_plan.py and meas/gain_plan.py |
| meas/ | measurements on the benches' waveforms (Python, numpy), run by the sign-off command after a deck |
| tests/ | pytest tests of the measurements; tests/cases/ holds the inputs they use |
| signoff/ | channel.toml, the locked limits channel.limits.toml, and pending |
| doc/ | design_review.rst, crossings.rst (the crossing runs), and notes/ with one note for each design failure met |
