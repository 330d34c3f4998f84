* Slow shaper: Y node and multiple-feedback CR-RC2 around a two-stage Miller OTA

* Network values, also read by benches/stab_slow.sp (res_high_po w=1: 380 + 324.8*l ohm)
* R_Y = R1 = R2 = 13.7k and R3 = 2 R_Y: Y rests at vbl/2 and ssout at 2 vbl
.param ss_r_w = 1
.param ss_ry_l = 41.08
.param ss_r1_l = 41.08
.param ss_r2_l = 41.08
.param ss_r3_l = 83.34
* C_Y 25.9 pF: 11.5 pC moves Y by 0.45 V, and 100 p.e. at code 15 keeps
* 80 mV over the hold buffer's 0.25 V floor at ff_cold (chain; 20.7 pF left -5 mV)
.param ss_cy_w = 113.7
* C1 5.19 pF, C2 1.30 pF: triple pole at 71 ns, which with the OTA's lag and
* C_Y peaks at 171 ns at tt (128 ns ff_cold, 220 ns ss_hot); the chain's hold follows it
.param ss_c1_w = 50.78
.param ss_c2_w = 25.32
* reference filter 20k, 2 pF
.param ss_rref_l = 60.4
.param ss_cref_w = 31.47

.subckt ss_ota vdd vss inp inm out ib
* bias diode, 10 uA at 1.25 uA/sq: ib about vdd - 0.8 V
XMPD ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail 10 uA
XMPT tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair in weak inversion, well on the tail: 0.45 V inputs at 1.62 V
XMP1 d1 inm tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mirror load, long for gain
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* second stage: low Vdsat keeps the swing linear down to 0.25 V
XMN3 out d2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* output source 40 uA: 16.4 uA standing current into R3, the rest for the swing
XMPO1 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO2 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO3 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO4 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller 0.25 pF with 10.8k nulling resistor: 21 MHz crossover into the hold capacitor
XRZ d2 cz vss sky130_fd_pr__res_high_po w=1 l=32
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* wire loads, estimated
CW1 d1 vss 5f
CW2 d2 vss 5f
CW3 tail vss 5f
.ends ss_ota

.subckt sshaper vdd vss islow ssout vbl ib
* Y node, returned to vss
XRY islow vss vss sky130_fd_pr__res_high_po w={ss_r_w} l={ss_ry_l}
XCY islow vss sky130_fd_pr__cap_mim_m3_1 w={ss_cy_w} l={ss_cy_w}

* multiple-feedback low pass
* The standing current that sets Y at rest (16.4 uA) comes from the OTA
* output through R3 and R1, so the rest levels are ratios of vbl.
XR1 islow mid vss sky130_fd_pr__res_high_po w={ss_r_w} l={ss_r1_l}
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w={ss_c1_w} l={ss_c1_w}
XR2 mid sum vss sky130_fd_pr__res_high_po w={ss_r_w} l={ss_r2_l}
XR3 mid ssout vss sky130_fd_pr__res_high_po w={ss_r_w} l={ss_r3_l}
XC2 sum ssout sky130_fd_pr__cap_mim_m3_1 w={ss_c2_w} l={ss_c2_w}

* reference filter
* A hold release drives the pair hard; the 2 pF takes the gate kick (130 mV
* on a 10k source without it) so that vbl carries no transient current.
XRREF vbl ref vss sky130_fd_pr__res_high_po w=1 l={ss_rref_l}
XCREF ref vss sky130_fd_pr__cap_mim_m3_1 w={ss_cref_w} l={ss_cref_w}

Xota vdd vss ref sum ssout ib ss_ota

* wire loads, estimated: long runs to the large capacitors
CWY islow vss 20f
CWM mid vss 10f
CWS sum vss 10f
CWO ssout vss 20f
.ends sshaper
