* Track and hold: transmission gate with half-size dummies, 2 pF, unity-gain buffer

* hold capacitor 2.0 pF, also read by benches/stab_buf.sp
.param th_ch_w = 31.47

.subckt th_ota vdd vss inp inm out ib
* bias diode, 10 uA at 1.25 uA/sq: ib about vdd - 0.8 V
XMPD ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail 10 uA
XMPT tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair in weak inversion, well on vdd: the body effect lifts the tail
* by 0.16 V at the bottom of the window, where with the well on the tail
* the pair left saturation at ff, 85 C, 1.62 V; at the top Vsb is small.
* 0.25 to 0.9 V in, loop gain at least 60 dB, at all eleven corners (stab_buf)
XMP1 d1 inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2 d2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* low-Vt mirror: with the pair's body effect, saturated down to 0.25 V
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* second stage, 8 times the mirror's W/L for 40 uA
XMN3 out d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* output source 40 uA into 5 pF
XMPO1 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO2 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO3 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO4 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller 1.3 pF with 4.3k nulling resistor: 70 deg into 5 pF
XRZ d2 cz vss sky130_fd_pr__res_high_po w=1 l=12
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* wire loads, estimated
CW1 d1 vss 5f
CW2 d2 vss 5f
CW3 tail vss 5f
.ends th_ota

.subckt th vdd vss in hold out ib
* second phase
XMIP holdb hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch
* Low-Vt on both sides: at 1.62 V and -20 C the standard nfet is off above
* 0.7 V. Under 1.8k over the window, 3.5 ns with the hold capacitor.
XSN in holdb hn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP in hold hn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* half-size dummies take back the channel charge
XDN hn hold hn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP hn holdb hn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold capacitor
XCH hn vss sky130_fd_pr__cap_mim_m3_1 w={th_ch_w} l={th_ch_w}
Xbuffer vdd vss hn out out ib th_ota

* wire loads, estimated
CWH hn vss 10f
CWB holdb vss 5f
CWO out vss 20f
.ends th
