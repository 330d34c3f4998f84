Slow shaper: OTA loop gain by double injection at the OTA output

* One copy of the loop for each injection and condition, so that a single .ac
* gives Tv and Ti together; each copy has its own supply resistor, bias and
* reference source to keep the copies apart.
.subckt slow_loop vsup hold av=0 ai=0 islow_dc=0
Rsup vsup vdd 0.5
Iib ib 0 10u
Iibt ibt 0 10u
Vbl vblr 0 0.45
Rbl vblr vbl 10k

* islow: DC only, to move ssout to the bottom of its window
Ipre 0 y dc {islow_dc}
* preamp output pin, estimated
Cpre y 0 0.5p

* the block's network, from its parameters
XRY y 0 0 sky130_fd_pr__res_high_po w={ss_r_w} l={ss_ry_l}
XCY y 0 sky130_fd_pr__cap_mim_m3_1 w={ss_cy_w} l={ss_cy_w}
XR1 y mid 0 sky130_fd_pr__res_high_po w={ss_r_w} l={ss_r1_l}
XC1 mid 0 sky130_fd_pr__cap_mim_m3_1 w={ss_c1_w} l={ss_c1_w}
XR2 mid sum 0 sky130_fd_pr__res_high_po w={ss_r_w} l={ss_r2_l}
XR3 mid n 0 sky130_fd_pr__res_high_po w={ss_r_w} l={ss_r3_l}
XC2 sum n sky130_fd_pr__cap_mim_m3_1 w={ss_c2_w} l={ss_c2_w}
XRREF vbl ref 0 sky130_fd_pr__res_high_po w=1 l={ss_rref_l}
XCREF ref 0 sky130_fd_pr__cap_mim_m3_1 w={ss_cref_w} l={ss_cref_w}
Xota vdd 0 ref sum p ib ss_ota

* loop break at the OTA output
Vinj n p dc 0 ac {av}
Iinj 0 n dc 0 ac {ai}

* load: the track and hold, tracking or holding
Xth vdd 0 n hold thout ibt th
Cout thout 0 5p
.ends slow_loop

Vsup vsup 0 {vdd}
Vtrack track 0 0
Vhold holding 0 {vdd}

* the block itself, to check the rebuilt network's operating point
Rsupb vsup vddb 0.5
Iibb ibb 0 10u
Vblb vblbr 0 0.45
Rblb vblbr vblb 10k
Xblock vddb 0 yb ssb vblb ibb sshaper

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
save v(ssb) v(xv1.n) v(xv1.p) v(xv2.n) v(xv2.p) v(xv3.n) v(xv3.p) v(xv4.n) v(xv4.p) i(v.xi1.vinj) i(v.xi2.vinj) i(v.xi3.vinj) i(v.xi4.vinj)
op
let block = v(ssb)
let rest1 = v(xv1.n)
let rest2 = v(xv2.n)
let low3 = v(xv3.n)
let low4 = v(xv4.n)
echo "operating point: ssout $&block (block), $&rest1 $&rest2 (rest), $&low3 $&low4 (low)"
let opbad = 0
if abs(block - rest1) > 2m
  let opbad = 1
end
if rest1 < 0.8 | rest1 > 1.0 | rest2 < 0.8 | rest2 > 1.0
  let opbad = 1
end
if low3 < 0.2 | low3 > 0.5 | low4 < 0.2 | low4 > 0.5
  let opbad = 1
end

ac dec 40 1e3 1e9
let pmw = 360
let failed = 0
* at rest, tracking
let tv = -v(xv1.p)/v(xv1.n)
let iv = i(v.xi1.vinj)
let ti = iv/(1 - iv)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = -999
meas ac fc when tdb=0 cross=1 > /dev/null
if fc > 0
  meas ac phc find tph at=fc > /dev/null
end
let pm = 180 + phc
let t0 = tdb[0]
echo "at rest, tracking: loop gain $&t0 dB at 1 kHz, crossover $&fc Hz, margin $&pm deg"
if fc < 0 | phc < -900
  let failed = 1
end
if pm < pmw
  let pmw = pm
end

* at rest, holding
let tv = -v(xv2.p)/v(xv2.n)
let iv = i(v.xi2.vinj)
let ti = iv/(1 - iv)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = -999
meas ac fc when tdb=0 cross=1 > /dev/null
if fc > 0
  meas ac phc find tph at=fc > /dev/null
end
let pm = 180 + phc
let t0 = tdb[0]
echo "at rest, holding: loop gain $&t0 dB at 1 kHz, crossover $&fc Hz, margin $&pm deg"
if fc < 0 | phc < -900
  let failed = 1
end
if pm < pmw
  let pmw = pm
end

* low, tracking
let tv = -v(xv3.p)/v(xv3.n)
let iv = i(v.xi3.vinj)
let ti = iv/(1 - iv)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = -999
meas ac fc when tdb=0 cross=1 > /dev/null
if fc > 0
  meas ac phc find tph at=fc > /dev/null
end
let pm = 180 + phc
let t0 = tdb[0]
echo "low, tracking: loop gain $&t0 dB at 1 kHz, crossover $&fc Hz, margin $&pm deg"
if fc < 0 | phc < -900
  let failed = 1
end
if pm < pmw
  let pmw = pm
end

* low, holding
let tv = -v(xv4.p)/v(xv4.n)
let iv = i(v.xi4.vinj)
let ti = iv/(1 - iv)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = -999
meas ac fc when tdb=0 cross=1 > /dev/null
if fc > 0
  meas ac phc find tph at=fc > /dev/null
end
let pm = 180 + phc
let t0 = tdb[0]
echo "low, holding: loop gain $&t0 dB at 1 kHz, crossover $&fc Hz, margin $&pm deg"
if fc < 0 | phc < -900
  let failed = 1
end
if pm < pmw
  let pmw = pm
end

if op1.opbad > 0 | failed > 0
  echo "error: operating point or a measure failed"
else
  echo "pm_deg = $&pmw"
end
.endc
.end
