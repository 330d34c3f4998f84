Fast shaper: drawn peaking time and amplitude
=============================================

The block's own bench (benches/fshaper_tp.sp) drives 80 fC, the fast bank's
share of 1 p.e. at gain code 0, into ifast beside 0.3 pF for the preamp's pin.
Its wire-load estimates (15 fF on X, 10 fF on inm and on the output) were
taken out of ip/fshaper.spice once the block was drawn.

Three faults showed up on the extracted netlist (C only), each fixed:

* X rested at 0.400 V instead of 0.364 V (tt). The strips had been drawn with
  fingers of another width than the schematic's w/nf (for example 2.5 um for
  Xbn, whose schematic finger is 5 um), and the narrow fingers fall in other
  model bins, so the vbn and vcp mirrors moved. Every strip now takes the
  schematic's finger width and the rest point matches to 10 uV.
* The peaking time was 10.15 ns at ss_hot (schematic 8.60 ns). The feedback
  resistor had one end at each side of the 100 um resistor column, so fsout
  and inm had long spines across it, and the short strips' heads sat far from
  the channel. R_f is now two units in series (ip/fshaper.spice, Xrf1 and
  Xrf2) with both ends on the OTA's side, short strips are aligned to the side
  their signal leaves from, series units are bridged at their heads, and the
  20 um MOS capacitors moved to their own row so that the clamp's stubs stay
  short.
* C_c's pins sat at its middle, 50 um from the rest of X. They now sit at its
  left edge.

Extracted now: 8.10 ns at tt and 9.80 ns at ss_hot (schematic 7.10 and 8.60),
amplitude 123 mV at tt and 115 mV at ss_hot (schematic 142 and 132). The
rest of the difference is fsout (49 fF of wiring, 0.43 ns at ss_hot), inm
(24 fF, 0.2 ns), X (33 fF, 0.13 ns) and C_c's bottom plate on m (43 fF). The
second head of R_f adds about 0.4 kOhm, 1.1 % of R_f, in the schematic as in
the layout.
