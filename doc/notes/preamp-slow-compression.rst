Preamp: slow gain at 100 p.e.
=============================

Measured as the integrated islow charge (20 ns before to 80 ns after the input
peak) at 100 p.e. over that at 10 p.e., preamp with its real loads, schematic.

With the first circuit the ratio is 0.891 (code 0) and 0.897 (code 15) at
ss_hot, 0.866 and 0.865 at ff_hot_lowv, 0.916 and 0.928 at ss_cold, 0.988 and
0.990 at tt. At the 100 p.e. edge the gate line drops 0.6 V in about 1 ns while
slow_casc lags: at ff_hot_lowv it is still at 1.08 V when it should be near
0.4 V, so the cells' drains sit 0.7 V over the gate line and the cells leave
saturation for about a nanosecond. Clipping at X also drove the fast cascodes
into triode and disturbed the shared gate line.

Attempts on a second circuit
----------------------------

These ran on a second circuit whose decks are lost.

1. Fast bank behind a common gate, so X's clipping no longer reaches the gate
   line: 1.001 and 0.978 at ss_hot, 0.930 and 0.897 at ff_hot_lowv.
2. The tracking copy's own cascode gate at vss (its current no longer depends
   on the lagging line): 1.029 and 1.005 at ss_hot, 1.014 and 0.978 at
   ff_hot_lowv. The values over 1 come from the fixed sinks at Y, which run in
   triode at Y's rest of 0.23 V and sink less as Y rises; with Y at 0.31 V the
   same circuit gives 0.976 and 0.960 (ss_hot), 0.958 and 0.942 (ff_hot_lowv).
3. Feed-forward: a source follower AC-coupled to the gate line (0.5 pF, 183
   kOhm to a replica bias) pulls slow_casc down at a large edge. With Y at
   0.31 V: 0.988 and 0.976 (ss_hot), 0.975 and 0.962 (ff_hot_lowv), 0.995 and
   0.989 (tt), 0.995 and 0.989 (ss_cold), 0.995 and 0.992 (ff_cold). A wider
   follower (60 or 120 um) changed nothing: the follower's own Vsg at mA
   currents limits how far it pulls. Halving the tracking copy's mirror to save
   power lost 4 points at ff_hot_lowv (0.936 and 0.929).

With a 500 ns window the tt figures are 1.00, so part of the 80 ns figure is
the 10 p.e. response's slower tail.

Fix in ip/preamp.spice
----------------------

The first circuit, with its fast bank unchanged, took the tracking copy's
cascode gate at vss and the feed-forward follower of attempt 3. In a scratch
deck (preamp, fast and slow shapers, bias and taps, codes 0 and 15) that gave
0.940 and 0.946 at ss_hot with the copy's gate alone, and 0.967 and 0.973 with
the follower as well. Y stays at 0.23 V: held at 0.23 V or 0.31 V by a source,
Y changed the ratio by less than 0.1 % at ss_cold.

What was left is the slow cell's own drain. A cell whose drain is held at its
gate (the diode's own Vsd) gives 0.998 at ss_hot, the same cell with its drain
on the bank's x node 0.966. Most of that loss falls between 1 ns before and 2
ns after the peak: at the leading edge the 23 cascodes' gate capacitance
couples x's rise into slow_casc, which does not move for the first nanosecond,
and at the peak the cascode's own Vsg (0.72 V at ss_cold with 28 um) keeps x
0.6 V over the gate line, with the cell at 0.6 V of Vsd against 1.18 V of Vsg.

The circuit now has, each step measured in the same deck:

* slow cascodes of 140/0.35 um (were 28/0.35); with a 72 um follower, at
  ss_cold the ratio went from 0.963 (28 um) to 0.976 (56 um), 0.984 (84 um)
  and 0.990 (112 um), at ss_hot from 0.968 to 0.976 and no further;
* the follower (144/0.15 um, its gate on 1.94 pF from the gate line) and a
  replica bias at one eighth of its width;
* the tracking copy's mirror at three times (was two); four times lost 0.4 %
  at ss_cold;
* 16 more replica-diode cells whose gate follows track_gate through a pseudo-
  resistor, so that they act at DC only (see below);
* the sinks, and with them I0 and every cell, at 1.2 times the bias unit,
  which restores the gate-line pole that the follower's capacitor takes.

The follower and the wide cascodes left 4.4 uA on islow at code 15 and
ff_cold (2.2 uA in the first circuit), because the copy, working at a low
drain voltage, and the follower draw two to three times the replica diode's
share at rest, so track_gate sat 58 mV under the gate line. The held full
scale then kept only 46.5 mV over the hold buffer's floor at ff_cold (chain,
schematic). The DC-only replica cells bring islow to 3.7 uA and the margin to
63.1 mV. Making the 8-cell diode 16 cells did the same for the DC, but cut the
tracking and lost 1 % at ss_hot.

The scratch deck's figures for the circuit as it stands are below, at codes 0
and 15: the islow charge ratio as above, and the ratio of the slow shaper's
peaks, which follows the chain's held values more closely.

============  ==============  ==============  ==============  ==============
corner        charge, sch.    peak, sch.      charge, extr.   peak, extr.
============  ==============  ==============  ==============  ==============
tt            0.999, 1.003    1.000, 1.003    0.995, 0.998    0.995, 0.999
ss_cold       0.991, 1.001    0.991, 1.002    0.986, 0.994    0.986, 0.994
ss_hot        0.985, 0.997    0.990, 1.007    0.977, 0.988    0.981, 0.997
ff_cold       0.999, 1.000    0.998, 0.998    0.997, 0.998    0.996, 0.995
ff_hot_lowv   0.982, 0.980    0.986, 0.982    0.975, 0.971    0.978, 0.973
============  ==============  ==============  ==============  ==============

Extraction costs about 1 % at ss_hot. Added one at a time to the schematic,
the extracted wiring on slow_casc (0.53 pF) took 0.7 % and that on the
follower's gate (85 fF against 1.94 pF) 0.4 %.

In the chain with the drawn core (`signoff sim signoff/channel.toml chain`),
gain_100_10 is 0.9929 at tt, 0.9813 at ss_cold, 0.9818 at ss_hot and 0.9887 at
ff_cold, the worst of codes 0 and 15 each time. No held value lies more than
0.32 % of full scale off its line, and floor_margin_mv is 63.1 at ff_cold. At
the crossing corners (benches/crossings.toml, drawn core) it is 0.9786 at
ff_hot_lowv (code 15) and 0.9740 at ss_cold_rclow (code 0), both short of
0.98, and 0.9871 to 0.9937 at the other five.

Note that the chain's 10 p.e. point carries about 0.5 % of scatter from the
hold (at ss_cold the per-p.e. gains at 1, 10 and 40 p.e. read 1.500, 1.510
and 1.500 mV), so figures within half a percent of 0.98 are not a margin.

Other figures of the circuit
----------------------------

All with the drawn core. The model bench's lin_pct_fs is 0.08 % at tt, 0.25 %
at ss_cold, 0.45 % at ss_hot and 0.14 % at ff_cold; with the F2 patch applied
by hand it reads 6.9 %, 0.45 %, 7.3 % and 14.5 %. The gate-line pole
(preamp_pole) is 82.2 MHz at tt and 73.5 MHz at ss_hot, fast_tp's tp_ns 11.81
at tt and 14.49 at ss_hot, stab_pre's worst phase margin 61.4 deg (ff_cold),
and the channel's power 1.506 mW at tt, of which the preamp takes about
0.77 mW. The preamp cell grew from 58 800 um2 to 107 800 um2, mostly in the
slow cascodes.

The higher I0 costs gain-code accuracy: gain_ratio without mismatch reads
2.55 % at tt and 7.53 % at ss_cold (was 2.01 % and 5.40 %). On the schematic
at ss_cold, the same circuit with I0 back at one bias unit reads 5.55 %, and
sinks of 6 um (same density at 3 uA) 7.39 %.
