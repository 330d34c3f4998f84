* comp: continuous-time comparator, pair, gain stage, inverter

* first-stage load, 30k: gain 7.5, drop 0.5 V
.param cmp_rl_l = 62.5

.subckt comp_amp vdd vss inp inm out ib
* bias from ib
Xib ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbn_src vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair, resistive loads
* tail 33 uA, wide for 0.15 V headroom at a 1.0 V input, 1.62 V, -20 C
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* 24 um2 for 0.97 mV offset sigma, gm/I 15
Xin_p d1 inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=1.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xin_m o1 inm tail vss sky130_fd_pr__nfet_01v8 w=16 l=1.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* poly loads match better than low-Vt PMOS and keep the stage fast
Xrl1 vdd d1 vss sky130_fd_pr__res_high_po w=0.69 l={cmp_rl_l}
Xrl2 vdd o1 vss sky130_fd_pr__res_high_po w=0.69 l={cmp_rl_l}

* gain stage
Xtail2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* its offset is divided by the first-stage gain: 0.5 mV share
Xg_p n3 d1 tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xg_m out o1 tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xl3 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl4 out n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends comp_amp

.subckt comp vdd vss inp inm trig ib
Xamp vdd vss inp inm o2 ib comp_amp

* output inverter
* o2 falls when inp > inm, so trig rises
Xinv_p trig o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv_n trig o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comp
