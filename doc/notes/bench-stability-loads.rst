Bench: stability loops with the real bias and loads
===================================================

The stability benches drew their bias from ideal 10 uA sources and loaded
their loops with RC stand-ins. They now take each block's current from the
chip's bias and a channel's taps, and close the loop with the real next
stage: the fast OTA with the real preamp on X (codes 0 and 15) and the
comparator on fsout at its working point, the slow OTA with the real
track-and-hold and its 5 pF, the buffer with its 5 pF. The loop gain is read
from the injections by meas.loop, whose known answers are in the tests.

The slow loop was first built with a real preamp on Y in each of its eight
copies. ngspice then spent 532 s of a 578 s run expanding subcircuits and
parameters; three copies took 47 s, so the cost grows faster than the count
of preamps. The preamp's islow pin stays an estimated 0.5 pF there: with the
real preamp at code 15 the margin was 76.07 deg, with the estimate 76.09 deg
(stab_slow, tt). The fast loop has one circuit and alters the gain pins and
the injections between its ac runs, so it keeps its one real preamp.

The fast shaper is drawn, and its extracted netlist cannot be broken at the
OTA output, so stab_fast rebuilds the block's network from ip/fshaper.spice
on the schematic OTA.
