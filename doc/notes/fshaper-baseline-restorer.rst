Fast shaper: baseline restorer
==============================

This restorer is the fourth attempt at recovery after 100 p.e. It was built
and run in scratch decks and is not in ip/fshaper.spice yet: its 31 devices
are not drawn, and with the drawn fast shaper it leaves 0.13 ns of the 15 ns
peaking limit at ss_hot before its own wiring is extracted. fast_recovery
stays open until it is drawn and run on the extracted core.

After 100 p.e. the clamped overload leaves about 0.2 pC on C_c, which drains
through R_X and R_in in 300 ns and holds fsout 14 to 17 mV above its baseline
200 ns later. The restorer empties C_c instead. While fsout sits more than
about 7 mV above vblf, the side opposite to the signal, it sinks a current from
X and sources the same current into m. That current flows around C_c alone,
so it moves the charge without passing R_in and R_f, and a pulse that comes
afterwards rides on a restored baseline.

A restorer that only pushes current into m or into the virtual ground holds
fsout down while it conducts, but a negative pulse turns it off and the tail
of C_c shows again under the pulse. A hold of m is no better, because m moves
only about 8 mV during the tail while 1 p.e. at code 15 moves it by 300 mV.

Circuit
-------

An NMOS pair of unit devices (1 x 0.5 um) compares fsout with vblf, seven
units on fsout against eight on vblf. The sense current, doubled by a PMOS
mirror, is set against the whole tail current sunk from node r, and only the
excess flows in the output diode. The output diode drives an NMOS that sinks
four times the excess from X, and an equal NMOS whose current a regular-Vt
PMOS mirror pushes into m. At rest r sits near vss and every output is cut
off. The bias is a 2 uA copy of the standing source on gx.

==========================  ==========  ==========
figure (restorer alone)     tt          worst
==========================  ==========  ==========
onset, 100 nA into m        7.5 mV      8.7 mV (ss_hot)
slope past 1 uA             0.15 mS     0.14 mS (ff_cold)
largest current             11.8 uA     11.2 uA (ff_cold)
current into m at rest      0.08 nA     0.8 nA (ss_hot)
supply current              10.8 uA
==========================  ==========  ==========

The onset spreads with a sigma of 4.3 mV over 30 mismatch seeds at tt (DC
sweep of the restorer alone), mostly from the pair, since larger mirrors did
not lower it. Where a channel's onset falls below its own baseline, the
restorer holds fsout at vblf plus the onset, a few mV low.

Results
-------

Chain bench, 100 p.e. and then 0.33 p.e. 200 ns later at code 0, fast shaper
as schematic (comparator extracted, preamp schematic):

=========  ======================  ======================  ================
corner     fsout at 190 ns         0.33 p.e. past vth      lowest fsout,
           without / with          without / with          code 15, with
=========  ======================  ======================  ================
tt         +15.7 / +6.1 mV         +7.5 / +16.4 mV         -9.2 mV
ss_cold    +17.0 / +6.9 mV         +4.0 / +13.8 mV         -2.5 mV
ss_hot     +14.4 / +6.4 mV         +6.4 / +14.2 mV         -3.5 mV
ff_cold    +15.8 / +5.3 mV         +9.9 / +19.4 mV         -6.2 mV
=========  ======================  ======================  ================

Without the restorer the 0.33 p.e. pulse did not fire at any corner (it
needs about 10 mV past vth). With it, recovered is 1 at all four corners, and
the lowest fsout after 100 p.e. at code 15 stays at least 13 mV inside the
threshold (-20.2 to -25.2 mV). The same run with the drawn fast shaper
(extracted) and the restorer added to it as schematic gives recovered = 1 at
all four corners, 0.33 p.e. 11.1 mV past vth at ss_cold and ss_hot, 12.7 mV at
tt and 16.1 mV at ff_cold. The restorer's own wiring was not extracted.

Cost on the other rows, without and with the restorer:

========================  =====================  =====================
figure                    tt                     worst corner
========================  =====================  =====================
fast_tp tp_ns, schematic  10.91 / 10.99          13.41 / 13.56 ss_hot
fast_tp tp_ns, drawn      11.91 / 11.99          14.71 / 14.87 ss_hot
A_1pe, drawn              119.1 / 118.4 mV       107.2 / 106.6 ss_hot
undershoot_pct            6.46 / 6.69            6.76 / 6.91 ff_cold
fast_noise noise_pe       0.01305 / 0.01309      0.01426 / 0.01431
stab_fast pm_deg          75.5 / 75.9            72.1 / 72.6 ff_cold
power p_mw                1.328 / 1.347
thr_spread thr_pe         0.0186 / 0.0208        tt only, 30 samples
========================  =====================  =====================

The trigger bench fires and stays quiet at all four corners, and the chain's
errors are unchanged. For thr_spread the unconnected restorer was left in the
netlist, so that both runs draw the same mismatch for every other device; two
samples of 30 had the restorer on at rest, with fsout held 3.8 and 1.7 mV low,
and they make most of the difference. A gain-code load drives fsout about
330 mV high, and the restorer answers it too: 200 ns after the load fsout is
73 mV low instead of 31 mV (fast_tp bench, tt), and at ss_cold the chain
counts two load triggers instead of one. stab_fast needs the restorer in its copy of the network
(benches/stab_fast.sp), where it is off at the operating point.

Attempts
--------

All three ran the chain at tt first.

1. Low-Vt output mirrors, with the output node held at vdd when off: offset
   6.3 mV at 190 ns and recovered, but the mirror into m leaked 7 nA at rest,
   which moved fsout 0.3 mV at tt and grows with temperature.
2. Output diode referenced to vss and a regular-Vt mirror into m (4 pA at
   rest): recovered at all four corners with 9 to 11 mV left at 190 ns, but a
   6 um2 sense gate on fsout and an 8 um PMOS on m cost 0.23 ns of peaking
   time at ss_hot and 1.3% of A_1pe. Its onset was 30 mV, not 10 mV: a 3 um
   and a 4 um finger fall in different model bins, so the width ratio did not
   set the offset. The final pair uses equal units.
3. Unit devices as above. A larger pair (12 um2 on fsout) behind a 200 kOhm
   resistor recovered 40 ns late from the overload, and with 50 kOhm it cost
   0.23 ns of peaking time at tt, so the small pair sits on fsout directly.

Not run: thr_spread with the drawn core, startup, powerup, crosstalk and the
crossings configuration.

The subcircuit as run, with its instance in fshaper:

.. code-block:: spice

   * baseline restorer
   * After an overload fsout stays above vblf while C_c gives back its charge
   * through R_X and R_in (300 ns). Once fsout is more than about 7 mV above vblf,
   * the side opposite to the signal, the restorer pulls a current out of X and
   * pushes the same current into m. That current circulates through C_c alone,
   * so it empties C_c without passing R_in, and a pulse that follows rides on a
   * restored baseline. At rest r sits near vss and every output is cut off.
   .subckt fs_restorer vdd vss fsout ref x m gx
   * bias unit: a 2 uA copy of the standing source, as Xcsrc
   Xbsrc bn gx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
   * l = 4 units for matching between the tail and the sink on r
   Xbn bn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
   * 4 uA tail, two units
   Xtail1 tail bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xtail2 tail bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
   * the whole tail current sunk from r, two units
   Xsink1 r bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xsink2 r bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
   * pair of 1 x 0.5 units, seven on fsout and eight on vblf: the sense side
   * takes half the tail only about 7 mV above vblf. Small units keep the gate
   * load on fsout at 3.5 um2 (peaking time +0.15 ns at ss_hot).
   Xsense1 s fsout tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xsense2 s fsout tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xsense3 s fsout tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xsense4 s fsout tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xsense5 s fsout tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xsense6 s fsout tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xsense7 s fsout tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xref1 a ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xref2 a ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xref3 a ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xref4 a ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xref5 a ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xref6 a ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xref7 a ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   Xref8 a ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
   * loads the reference side as Xsd loads the sense side, so that both drains sit alike
   Xrd a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   * sense current doubled into r; l = 4 for matching, low Vt for headroom at 1.62 V
   Xsd s s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   Xsm1 r s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   Xsm2 r s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   * output diode takes what the doubled sense current has over the sink
   Xout r r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
   * four times that out of X; small, X carries the shaping capacitance
   Xnx x r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
   * and the same into m. Regular Vt: a low-Vt mirror leaked 7 nA into m at rest
   * and moved fsout 0.3 mV. Small: an 8 um PMOS on m cost 0.6% of A_1pe.
   Xnp p r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
   Xpd p p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
   Xpm m p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
   .ends fs_restorer


   * return of the overload charge on C_c
   Xblr vdd vss fsout vblf ifast m gx fs_restorer
