Bench: A_1pe read 4% high with the comparator off its working point
====================================================================

The trigger, chain and fast_noise benches calibrated A_1pe with vth at 0.3 or
0.8 V, far below fsout, and fast_tp ran the same way. With the comparator's
pair near balance its input loads fsout more. At tt, with the fast shaper and
comparator extracted, 1 p.e. at code 0 reads 123.6 mV with vth at 0.3 V,
121.9 mV at 0.8 V, 119.6 mV at 0.97 V and 118.9 mV at 0.98 V, its working
point. The threshold was therefore set 0.7 mV low, and the chain (vth 0.8 V
during its calibration) and the trigger bench (0.3 V) disagreed by 1.4%.

The peak itself was also read badly. A raw-sample minimum gave 136.1, 138.3
and 140.7 mV on the same circuit in three benches, and even a parabola was
off by 0.7% because ngspice stepped 2 to 3.8 ns across the fast peak: the
anode pulse's comb of forced time points ended 7.6 ns after the input.

Fix: every bench that reads a fast peak first sets vth 20.4 mV (0.17 of the
design A_1pe of 120 mV) below vbl_f from an operating point, and the comb of
pmt_pulse goes on in 1 ns steps to 30 ns after the input. A_1pe and every
peak are read by meas.signal.extremum (a parabola through the samples about
the extremum), the calibration through meas.calibration. All four benches now
read 119.04 mV at tt (signoff sim signoff/channel.toml trigger fast_tp chain
fast_noise --corner tt), against 139.70 mV for a run with 0.2 ns steps on the
earlier schematic, which the 1 ns comb came within 0.14% of.
