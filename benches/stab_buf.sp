Track-and-hold buffer: loop gain by double injection, unity gain into 5 pF

* One copy of the loop for each injection and input level, so that a single
* .ac gives Tv and Ti together; each copy has its own supply resistor and bias.
.subckt buf_loop vsup level=0.5 av=0 ai=0
Rsup vsup vdd 0.5
Iib ib 0 10u

* input held on the hold capacitor through the switch
Vin vin 0 {level}
Rswitch vin hn 1k
XCH hn 0 sky130_fd_pr__cap_mim_m3_1 w={th_ch_w} l={th_ch_w}

Xota vdd 0 hn n p ib th_ota

* loop break at the OTA output
Vinj n p dc 0 ac {av}
Iinj 0 n dc 0 ac {ai}
* next stage
Cload n 0 5p
.ends buf_loop

Vsup vsup 0 {vdd}

* the block itself, tracking, to check the buffer's operating point
Rsupb vsup vddb 0.5
Iibb ibb 0 10u
Vinb inb 0 0.25
Vholdb holdb 0 0
Xblock vddb 0 inb holdb outb ibb th
Cloadb outb 0 5p

* bottom of the ssout window
Xv1 vsup buf_loop level=0.25 av=1
Xi1 vsup buf_loop level=0.25 ai=1
* top (ssout at rest)
Xv2 vsup buf_loop level=0.9 av=1
Xi2 vsup buf_loop level=0.9 ai=1

.control
set num_threads=1
save v(outb) v(xv1.n) v(xv1.p) v(xv2.n) v(xv2.p) i(v.xi1.vinj) i(v.xi2.vinj)
op
let block = v(outb)
let low = v(xv1.n)
let high = v(xv2.n)
echo "operating point: out $&block (block at 0.25 V), $&low (0.25 V), $&high (0.9 V)"
let opbad = 0
if abs(block - low) > 1m | abs(low - 0.25) > 5m | abs(high - 0.9) > 5m
  let opbad = 1
end

ac dec 40 1e3 1e9
let pmw = 360
let failed = 0

* bottom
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
echo "input 0.25 V: loop gain $&t0 dB at 1 kHz, crossover $&fc Hz, margin $&pm deg"
if fc < 0 | phc < -900
  let failed = 1
end
if pm < pmw
  let pmw = pm
end

* top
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
echo "input 0.9 V: loop gain $&t0 dB at 1 kHz, crossover $&fc Hz, margin $&pm deg"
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
