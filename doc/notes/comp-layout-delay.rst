Comparator: drawn delay against the schematic
=============================================

The comparator's own bench (benches/comp_delay.sp) ramps fsout through the
threshold at 12 mV/ns and stops 10 mV past it. On the schematic the delay from
the crossing to trig is 5.0 to 5.6 ns over the four corners.

The first drawing stacked the two load resistors between the gain stage and
its PMOS loads, so o2, n3, d1 and o1 ran up and down the 63 um resistor column
on met1. Extracted (C only), the delay was 12.1 to 13.6 ns (ss_hot worst). The
second stage output o2 is the sensitive node: taking its 8 fF of wiring out
of the extracted netlist alone saved 1.3 ns at tt, d1 and o1 together 0.9 ns.

Fix: the resistors moved to the bottom, next to the input pair, the gain
stage and its loads share one row, and the inverter sits right above them, so
o2 and trig each stay inside one routing channel. The fingers also take the
schematic's w/nf. Extracted, the delay is now 6.5 to 7.4 ns (ss_hot), with
o2 at 4.8 fF of wiring.
