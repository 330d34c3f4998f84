* bias: constant-gm reference, start-up and baseline references, one a chip

* Core and baseline resistors. The baselines are taps on two stacked low-Vt
* diodes in weak inversion (about -0.9 mV/K) plus I*R of the PTAT core current,
* which cancels that slope: 1.13 V within 12 mV over the four corners.
.param bias_rs_l=37
.param bias_rf_l=100
.param bias_rd1_l=57
.param bias_rd2_l=243
.param bias_rd3_l=200

.subckt bias_core vdd vss vn vp vbl_f vbl_s

* beta multiplier, 5 uA a branch
* pfet_01v8_lvt: the standard pfet needs 1.2 V at this density, too much at 1.62 V
XP1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M1 at 0.6 uA/sq: moderate inversion, L = 2 for low lambda
XN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* K = 4 as four repeated units
XN2a vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2b vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2c vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2d vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sets 5 uA: dVgs of the 4:1 pair over R
XRS vs vss vss sky130_fd_pr__res_high_po w=1 l={bias_rs_l}

* baseline stack, 10 uA
XPF1 rf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPF2 rf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRF rf df vss sky130_fd_pr__res_high_po w=1 l={bias_rf_l}
* W/L = 40 for weak inversion, where Vgs falls fastest with temperature
XDF df df dg vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDG dg dg vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* divider: vbl_f = 0.886 and vbl_s = 0.40 of the stack, 1.0 V and 0.45 V
XRD1 rf tf vss sky130_fd_pr__res_high_po w=0.69 l={bias_rd1_l}
XRD2 tf ts vss sky130_fd_pr__res_high_po w=0.69 l={bias_rd2_l}
XRD3 ts vss vss sky130_fd_pr__res_high_po w=0.69 l={bias_rd3_l}

* filters: poles near 1 MHz, far below the 30 MHz shaping band
XRFF tf vbl_f vss sky130_fd_pr__res_high_po w=0.69 l=80
XCF vbl_f vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRSF ts vbl_s vss sky130_fd_pr__res_high_po w=0.69 l=80
XCS vbl_s vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads, estimated
Cwvn vn vss 20f
Cwvp vp vss 20f
.ends bias_core

* start-up: st sits high while the core is off and pulls the gate line; once
* vn rises, XS3 grounds st and XS1 is reverse biased, so no current leaks in
.subckt bias_start vdd vss vn vp
* weak pull-up, about 0.3 uA at tt
XS2 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W = 8: holds st under 30 mV at every corner; at W = 2 the pull-up won at
* ff, -20 C, 1.98 V and st sat at 1.05 to 1.34 V, leaking into vn
XS3 st vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* kick: vp to vn while st is high
XS1 vp st vn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwst st vss 5f
.ends bias_start

.subckt bias vdd vss vn vbl_f vbl_s
Xcore vdd vss vn vp vbl_f vbl_s bias_core
Xstart vdd vss vn vp bias_start
.ends bias
