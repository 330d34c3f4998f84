Slow shaper: OTA loop gain by double injection at the OTA output
.include ip/sshaper.spice
.include ip/th.spice

* One copy of the loop for each injection and condition, so that a single .ac
* gives Tv and Ti together; each copy has its own supply resistor, bias and
* taps, and ssout is loaded by the real track-and-hold and its 5 pF. The
* preamp's islow pin on Y is an estimated capacitor: with a real preamp in each
* of the eight copies, ngspice spent ten minutes expanding the subcircuits.
.subckt slow_loop vsup hold av=0 ai=0 islow_dc=0
Rsup vsup vdd 0.5
Xbias vdd 0 vn vbl_f vbl_s bias
Xtaps vdd 0 vn vdd vdd vdd ib_ss ib_th taps
Cpre y 0 0.5p

* islow: DC only, to move ssout to the bottom of its window
Ipre 0 y dc {islow_dc}

* the block's network, from its parameters, and its wire loads
XRY y 0 0 sky130_fd_pr__res_high_po w={ss_r_w} l={ss_ry_l}
XCY y 0 sky130_fd_pr__cap_mim_m3_1 w={ss_cy_w} l={ss_cy_w}
XR1 y mid 0 sky130_fd_pr__res_high_po w={ss_r_w} l={ss_r1_l}
XC1 mid 0 sky130_fd_pr__cap_mim_m3_1 w={ss_c1_w} l={ss_c1_w}
XR2 mid sum 0 sky130_fd_pr__res_high_po w={ss_r_w} l={ss_r2_l}
XR3 mid n 0 sky130_fd_pr__res_high_po w={ss_r_w} l={ss_r3_l}
XC2 sum n sky130_fd_pr__cap_mim_m3_1 w={ss_c2_w} l={ss_c2_w}
XRREF vbl_s ref 0 sky130_fd_pr__res_high_po w=1 l={ss_rref_l}
XCREF ref 0 sky130_fd_pr__cap_mim_m3_1 w={ss_cref_w} l={ss_cref_w}
CWY y 0 20f
CWM mid 0 10f
CWS sum 0 10f
CWO n 0 20f
Xota vdd 0 ref sum p ib_ss ss_ota

* loop break at the OTA output
Vinj n p dc 0 ac {av}
Iinj 0 n dc 0 ac {ai}

* load: the track and hold, tracking or holding, and its next stage
Xth vdd 0 n hold thout ib_th th
Cout thout 0 5p
.ends slow_loop

Vsup vsup 0 {vdd}
Vtrack track 0 0
Vhold holding 0 {vdd}

* the block itself with the same neighbours, to check the rebuilt network's operating point
Rsupb vsup vddb 0.5
Xbiasb vddb 0 vnb vblfb vblsb bias
Xtapsb vddb 0 vnb vddb vddb vddb ibsb ibtb taps
Cpreb yb 0 0.5p
Xblock vddb 0 yb ssb vblsb ibsb sshaper
Xthb vddb 0 ssb track thoutb ibtb th
Coutb thoutb 0 5p

* at rest, tracking
Xv1 vsup track slow_loop av=1
Xi1 vsup track slow_loop ai=1
* at rest, holding
Xv2 vsup holding slow_loop av=1
Xi2 vsup holding slow_loop ai=1
* ssout near the bottom of its window (40 uA into Y), tracking
Xv3 vsup track slow_loop av=1 islow_dc=40u
Xi3 vsup track slow_loop ai=1 islow_dc=40u
* near the bottom, holding
Xv4 vsup holding slow_loop av=1 islow_dc=40u
Xi4 vsup holding slow_loop ai=1 islow_dc=40u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ssb) v(xv1.n) v(xv1.p) v(xv2.n) v(xv2.p) v(xv3.n) v(xv3.p) v(xv4.n) v(xv4.p) i(v.xi1.vinj) i(v.xi2.vinj) i(v.xi3.vinj) i(v.xi4.vinj)
op
let block = v(ssb)
let rest1 = v(xv1.n)
let rest2 = v(xv2.n)
let low3 = v(xv3.n)
let low4 = v(xv4.n)
echo "operating point: ssout $&block (block), $&rest1 $&rest2 (rest), $&low3 $&low4 (low)"
if abs(block - rest1) > 2m | rest1 < 0.8 | rest1 > 1.0 | rest2 < 0.8 | rest2 > 1.0 | low3 < 0.2 | low3 > 0.5 | low4 < 0.2 | low4 > 0.5
  echo "error: the rebuilt loop is not at the block's operating point"
  quit 1
end
ac dec 40 1e3 1e9
let n1 = v(xv1.n)
let p1 = v(xv1.p)
let i1 = i(v.xi1.vinj)
let n2 = v(xv2.n)
let p2 = v(xv2.p)
let i2 = i(v.xi2.vinj)
let n3 = v(xv3.n)
let p3 = v(xv3.p)
let i3 = i(v.xi3.vinj)
let n4 = v(xv4.n)
let p4 = v(xv4.p)
let i4 = i(v.xi4.vinj)
wrdata stab_slow.dat n1 p1 i1 n2 p2 i2 n3 p3 i3 n4 p4 i4
.endc
.end
