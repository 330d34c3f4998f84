Bench: threshold search of two channels, run count
==================================================

thr_spread searches two channels on one bias in the same transients. Its
first version kept the secant on the comparator gain stage's dip below the
switching level read at 0.5 p.e. (where trig crosses half supply on a fast
edge). Near the threshold the gain stage switches more slowly, and trig
reaches half supply at a dip about 0.2 V above that level: at tt, 0.21 p.e.
fires with the dip 0.14 V above it. The dip's sign then disagreed with the
trigger, the clamped secant crept along, and the search took 11 to 13 runs.
The anode's longer comb (1 ns steps to 30 ns) added breakpoints to every run:
on the one-channel deck it took a run from 175 to 270 time points and a
sample from 7 to 13 runs, and moved the threshold from 0.2077 to 0.2033 p.e.

Fix: the secant runs on the log-odds of trig's peak against half supply,
which changes sign exactly where the trigger starts to fire; the bracket's
lower end is 0.8 of the charge at which fsout just reaches vth, from the
0.5 p.e. run's swing, and pmt_scaled keeps the short comb. A sample takes
7 to 10 runs, 70 to 85 s of CPU for two channels (signoff sim
signoff/channel.toml thr_spread --corner tt --samples 4 -j 2). Of that, ngspice
spends 17 s expanding the two channels' subcircuits, most of it in the
preamp.
