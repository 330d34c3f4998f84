Preamp: regulation loop at 21 degrees with 5 pF
===============================================

With a plain current-source load, the regulation amplifier's loop had 21
degrees of phase margin with the 5 pF anode on the input. An NMOS-diode load
fixed the common-gate gate at vdd - Vgs and failed over corners.

Fix: a lead-lag R-C at the common-gate gate, for a mid-band loop gain of about
3, and a class-AB PMOS load whose gate is AC-coupled to the input, so a large
charge lifts the common-gate gate within a nanosecond. stab_pre gives 81 degrees
at tt over the 16 codes, with 5 pF and with the input open.

stab_pre now biases the preamplifier from the chip's bias and the channel's
taps and loads ifast and islow with the fast and slow shapers. The worst phase
margin over the 16 codes, with 5 pF and with the input open, is 70.7 deg at
tt, 88.8 at ss_cold, 82.3 at ss_hot, 63.0 at ff_cold and 74.0 at ff_hot_lowv
(schematic). The stand-in loads had given 81 deg at tt.
