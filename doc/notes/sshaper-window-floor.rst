Slow shaper: 100 p.e. under the hold buffer's floor at ff_cold
===============================================================

The slow path's charge gain goes as 1/C_Y, so it follows the MIM corner:
100 p.e. at code 15 swings ssout by 0.44 V at ss (high capacitance) and
0.64 V at ff_cold (low). With C_Y = 20.7 pF and the hold placed at the real
slow peak, the held value at ff_cold was 0.245 V, 5 mV under the buffer's
0.25 V floor (chain, ff_cold, floor_margin_mv = -4.9).

Fix: C_Y = 25.9 pF. Y then moves 20% less for the same charge, which also
eases the slow cells' headroom at the peak. The chain reads a floor margin of
74 mV at ff_cold and 149 mV at tt, and the slow peak moves from 121 to 128 ns
(ff_cold), 162 to 171 ns (tt) and 209 to 220 ns (ss_hot); the chain's hold
follows it. stab_slow at ff_cold is 71.4 deg.
