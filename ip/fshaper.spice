* fshaper: fast CR-RC shaper, X node, AC coupling and active RC

* shaping network, shared with benches/stab_fast.sp
* X: 45.3k || 22.6k through C_c; C_X 0.05p, the drawn wiring and the preamp's
* ifast pin (about 0.2 pF at code 15): tau1 near 5 ns
.param fs_r_w = 0.69
.param fs_rx_l = 94.9
.param fs_rin_l = 46.8
.param fs_rf_l = 77.2
.param fs_cx_w = 5
.param fs_cc_w = 46.9
.param fs_cf_w = 6.0
.param fs_cl_w = 10
* wire-load estimates, for benches that rebuild the network from these parameters
.param fs_wire_x = 15f
.param fs_wire_inm = 10f

.subckt fs_ota vdd vss inp inm out ib vcp
* bias from ib
Xib ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn_src vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbp_snk vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* regular-Vt diode: Avt of pfet_01v8 is half that of the low-Vt one
Xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=2 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xcn_src vcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak diode: mirror drains at 0.36 V, 0.1 V above its Vdsat
Xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcp_snk vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* weak diode: 0.3 V across the folding sources at 1.62 V, -20 C
Xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78

* input pair and tail
* tail 50 uA, below the folding current so the folding nodes never collapse
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* gm/I 17, 0.84 mV offset sigma, Vgs 0.72 V at ss cold
Xin_p f1 inp tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xin_m f2 inm tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* folding sources
* 59 uA, gm/I 5 for low noise and 0.7 mV offset share
Xfold1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=33 l=2 nf=6 ad=4.785 as=6.38 pd=34.74 ps=46.32
Xfold2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=33 l=2 nf=6 ad=4.785 as=6.38 pd=34.74 ps=46.32

* cascodes
* wide: low Vsg leaves headroom to the folding sources
Xpc1 a vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xpc2 out vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xnc1 a vcn b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnc2 out vcn b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output mirror
* low-voltage cascode mirror, 0.66 mV offset share, pole near 200 MHz
Xm1 b1 a vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xm2 b2 a vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* compensation
* 0.2 pF holds the loop near 65 MHz: less wideband noise, 72 deg instead of 62
Xcl out vss sky130_fd_pr__cap_mim_m3_1 w={fs_cl_w} l={fs_cl_w}
.ends fs_ota

* baseline restorer
* After an overload C_c drains through R_X and R_in for 300 ns and holds fsout
* above vblf. Past an onset of about 7 mV the restorer sinks a current from X
* and pushes the same into m, so the charge circulates around C_c alone and a
* later pulse rides on a restored baseline. At rest every output is cut off.
.subckt fs_restorer vdd vss fsout ref x m gx

* 2 uA bias, a copy of the standing source
Xbsrc bn gx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* l = 4 so that the tail and the sink on r match
Xbn bn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail1 tail bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail2 tail bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink1 r bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink2 r bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair of unit devices, seven on fsout against eight on ref
* The sense side takes half the tail about 7 mV above ref. Equal units set the
* offset: a 3 um and a 4 um finger fall in different model bins. Small units
* keep the gate load on fsout at 3.5 um2.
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

* sense current doubled into r
* low Vt for headroom at 1.62 V; Xrd loads the reference side as Xsd the sense side
Xrd a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsd s s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsm1 r s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsm2 r s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs: the excess over the sink, eight times out of X and into m
* Eight, not four: at ss_cold the drawn restorer at four left fsout 17 mV high
* 190 ns after 100 p.e. Drains in the middle keep the junctions on X and m small.
Xout r r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnx x r vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xnp p r vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* regular Vt: a low-Vt mirror leaked 7 nA into m at rest and moved fsout 0.3 mV
Xpd p p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xpm m p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends fs_restorer

* overload clamp: W gives about 0.5 mA at 0.7 V over its onset
* W 40: the restorer returns what the softer clamp lets onto C_c, and X loses
* 0.06 ns of peaking time at ss_hot
.param fs_clamp_w = 40
.param fs_clamp_l = 440

.subckt fshaper vdd vss ifast fsout vbl ib
Xota vdd vss vblf inm fsout ib vcp fs_ota

* baseline reference filter
* 500k and 3.4 pF, 90 kHz: reference noise stays out of the shaper band
Xrvf vbl vblf vss sky130_fd_pr__res_high_po w=0.35 l=502
Xcvf vss vblf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-up bypass of the filters
* After a supply ramp vblf needs 12 us through its filter to come within 1 mV
* of vbl, and gx's filter moves X for as long, which C_c passes to fsout.
* Xpsw and Xpsg short both resistors until pu, charged from 0 by a small copy
* of ib, rises to about vblf - |Vtp|. They turn off over microseconds, so their
* charge flows back to vbl and vcp and the filtered nodes keep their value.
* Wide and short: the bodies sit at vdd, up to 0.8 V above the sources.
Xpsw vblf pu vbl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xpsg gx pu vcp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* about 0.1 uA once the tap conducts; off while ib floats near vdd
Xpt pu ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.8 pF: pu passes 0.3 V about 4.5 us after the ramp at tt, 7 us at ss_cold
Xcpu pu vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* X node
* 45k: 8 uA rest current puts X near 0.37 V, 0.85 V to rise
Xrx ifast vss vss sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rx_l}
Xcx ifast vss sky130_fd_pr__cap_mim_m3_1 w={fs_cx_w} l={fs_cx_w}
* 1.7 x the vcp diode, Vdsat 0.4 V
Xstand ifast gx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38
* 90 kHz gate filter: bias-line noise would otherwise dominate at fsout
Xrflt vcp gx vss sky130_fd_pr__res_high_po w=0.35 l=502
Xcflt vdd gx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* overload clamp on X
* Without it 100 p.e. takes X to the rail, C_c takes 0.3 pC and fsout is still
* 36 mV high 200 ns later, so 0.33 p.e. is lost. The clamp starts about 0.5 V
* above X's rest, just over the window, and its onset tracks the standing
* current and the poly sheet: a copy of the standing source runs through a
* 1/16 replica of the clamp into a poly resistor.
Xclamp vss vclamp ifast vdd sky130_fd_pr__pfet_01v8_lvt w={fs_clamp_w} l=0.35 nf=8 ad={0.29*fs_clamp_w/8*5} as={0.29*fs_clamp_w/8*4} pd={2*fs_clamp_w/8*5+2.9} ps={2*fs_clamp_w/8*4+2.32}
* 2 uA copy of the standing source
Xcsrc crep gx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcrep vclamp vclamp crep vdd sky130_fd_pr__pfet_01v8_lvt w={fs_clamp_w/16} l=0.35 ad={0.29*fs_clamp_w/16} as={0.29*fs_clamp_w/16} pd={2*fs_clamp_w/16+0.58} ps={2*fs_clamp_w/16+0.58}
* 210k: vclamp near 0.42 V at tt
Xcres vclamp vss vss sky130_fd_pr__res_high_po w={fs_r_w} l={fs_clamp_l}
* 0.3 pF holds vclamp against the clamp's gate coupling
Xcdec vclamp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* overload charge on C_c returned
* The clamp alone left fsout 15 to 17 mV high 200 ns after 100 p.e.
Xblr vdd vss fsout vblf ifast m gx fs_restorer

* coupling and feedback
* C_c 4.4 pF, R_in 22.6k: tau_c 100 ns, tail back through R_in + R_X in 300 ns
Xcc ifast m sky130_fd_pr__cap_mim_m3_1 w={fs_cc_w} l={fs_cc_w}
Xrin m inm vss sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rin_l}
* R_f 36.9k, C_f 0.077 pF: tau2 2.8 ns, the OTA adds the rest; 138 mV a p.e.
* at code 0 on the schematic, 116 mV with the core drawn (fast_tp, tt). At 0.126 pF (4.6 ns) the peaking time was 15.3 ns at ss_hot.
* two units in series, so that both ends leave the resistor array on the
* side of the OTA; the second head adds about 0.4k
Xrf1 inm rf vss sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rf_l/2}
Xrf2 rf fsout vss sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rf_l/2}
Xcf inm fsout sky130_fd_pr__cap_mim_m3_1 w={fs_cf_w} l={fs_cf_w}
.ends fshaper
