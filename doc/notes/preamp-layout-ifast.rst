Preamplifier layout: wiring on the fast output
==============================================

The fast output (ifast) collects the drains of the fast bank's pin cascodes
(92 fingers of 3 um) and of the cascodes of its 46 sinks. It is part of the
fast shaper's X node, so its wiring adds to tau1 and takes amplitude.

The first drawing had the pin cascodes in one row and the fast output's sinks
in two rows above it, with the sink references at the centre of that array and
ifast in two channels joined by met3 straps. Extracted (C only, tt), ifast
carried 169 fF against the schematic's estimate of 20 fF. With all three
blocks drawn, the channel's fast_tp gave 12.01 ns at tt and 14.77 ns at
ss_hot, and 111.8 mV at code 0 (tt), against 11.80 ns, 14.45 ns and 123.6 mV
with the preamplifier's schematic.

Fix, in three steps (ifast at tt after each):

* the two halves of the pin cascodes and the two sink rows face one channel
  from both sides, so ifast needs one channel and no straps (148 fF);
* the sink references moved to the other sink array, and ifast takes the
  tracks next to its rows (111 fF);
* every other source, drain and tap of those rows leaves on the gate side,
  past the gate bars, so that the channel holds ifast alone (83 fF).

With the same revision of fast_tp, all three blocks drawn gave 11.84 ns at tt
and 14.51 ns at ss_hot, 120.2 mV at code 0 (tt). Of the 83 fF, 24 fF are to vss
(substrate and the sinks' source columns), and the pin cascodes' and sinks' own
gates take about 12 fF each beside the drain columns.

Later, with fast_tp's newer peak routine and the wire-load estimates taken out
of ip/preamp.spice, the whole core drawn gives 11.95 ns at tt and 14.76 ns at
ss_hot (limit 15 ns), 115.8 mV at code 0 (tt), against 11.74 ns, 14.47 ns and
122.9 mV with the preamplifier's schematic.
