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

Attempts (second circuit, not in ip/preamp.spice yet):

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
the 10 p.e. response's slower tail. Open: at least 0.99 at every locked corner
and at ff_hot_lowv is not met; best 0.975 and 0.962 at ff_hot_lowv (Y at
0.31 V). Code 15 loses about 1.3 points more than code 0 because Y rises into
the slow cascodes' headroom in the pulse's tail.
