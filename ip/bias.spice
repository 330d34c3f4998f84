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

* beta multiplier, 20 uA a branch
* Every device of the 5 uA core is repeated four times, so vn and vp keep their
* levels. The 45 pF of tap gates on vn took the 5 uA core 5 us (tt) to 8 us
* (ss_cold) to settle after a supply ramp.
* pfet_01v8_lvt: the standard pfet needs 1.2 V at this density, too much at 1.62 V
XP1a vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1b vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1c vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1d vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2a vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2b vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2c vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2d vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M1 at 0.6 uA/sq: moderate inversion, L = 2 for low lambda
XN1a vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1b vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1c vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1d vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* K = 4 as repeated units
XN2_0 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_1 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_3 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_4 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_5 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_6 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_7 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_8 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_9 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_10 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_11 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_12 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_13 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_14 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2_15 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sets the current: dVgs of the 4:1 pair over R
XRSa vs vss vss sky130_fd_pr__res_high_po w=1 l={bias_rs_l}
XRSb vs vss vss sky130_fd_pr__res_high_po w=1 l={bias_rs_l}
XRSc vs vss vss sky130_fd_pr__res_high_po w=1 l={bias_rs_l}
XRSd vs vss vss sky130_fd_pr__res_high_po w=1 l={bias_rs_l}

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

* vbl_f stack, a copy of the baseline stack for vbl_f alone
* After a supply ramp vbl_s charges its 64 pF through the main divider and
* holds tf low for 20 us. The copy carries only the filter into the follower.
XPF1c rfc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPF2c rfc vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRFc rfc dfc vss sky130_fd_pr__res_high_po w=1 l={bias_rf_l}
XDFc dfc dfc dgc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDGc dgc dgc vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRD1c rfc tfc vss sky130_fd_pr__res_high_po w=0.69 l={bias_rd1_l}
XRD2c tfc tsc vss sky130_fd_pr__res_high_po w=0.69 l={bias_rd2_l}
XRD3c tsc vss vss sky130_fd_pr__res_high_po w=0.69 l={bias_rd3_l}

* filters: poles near 1 MHz, far below the 30 MHz shaping band
XRFF tfc tfo vss sky130_fd_pr__res_high_po w=0.69 l=80
XCF tfo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRSF ts vbl_s vss sky130_fd_pr__res_high_po w=0.69 l=80
XCS vbl_s vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vbl_f follower
* 32 channels hang 109 pF on vbl_f while their filters are bypassed after a
* supply ramp; 80 uA charges it in under 2 us. Its offset moves vth and the
* baselines together.
XBT1 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT2 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT3 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT4 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT5 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT6 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT7 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT8 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT9 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT10 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT11 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT12 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT13 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT14 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT15 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBT16 bt vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBI1 bd tfo bt vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBI2 vbl_f vbl_f bt vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBL1 bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBL2 vbl_f bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 5 pF holds its noise band near 25 MHz
XCO vbl_f vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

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
