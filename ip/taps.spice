* taps: a channel's own block currents from the chip's bias gate line

* Each sink is two units of the bias core's M1 (W 8, L 2), 10 uA. They sit in
* the channel, so their mismatch is the channel's own and the shared gate line
* vn carries only gates.
.subckt taps vdd vss vn ib_pre ib_fs ib_cmp ib_ss ib_th
XPRE1 ib_pre vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRE2 ib_pre vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFS1 ib_fs vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFS2 ib_fs vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCMP1 ib_cmp vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCMP2 ib_cmp vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSS1 ib_ss vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSS2 ib_ss vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTH1 ib_th vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTH2 ib_th vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire load of the gate line inside the channel
Cwvn vn vss 10f
.ends taps
