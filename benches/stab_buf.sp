Track-and-hold buffer: loop gain by double injection, unity gain into 5 pF
.include ip/th.spice

* One copy of the loop for each injection and input level, so that a single
* .ac gives Tv and Ti together; each copy has its own supply resistor, bias
* and taps. The taps' other sinks run from vdd.
.subckt buf_loop vsup level=0.5 av=0 ai=0
Rsup vsup vdd 0.5
Xbias vdd 0 vn vbl_f vbl_s bias
Xtaps vdd 0 vn vdd vdd vdd vdd ib_th taps

* input held on the hold capacitor through the switch
Vin vin 0 {level}
Rswitch vin hn 1k
XCH hn 0 sky130_fd_pr__cap_mim_m3_1 w={th_ch_w} l={th_ch_w}
CWH hn 0 10f

Xota vdd 0 hn n p ib_th th_ota

* loop break at the OTA output
Vinj n p dc 0 ac {av}
Iinj 0 n dc 0 ac {ai}
* next stage, and the output wire as in the block
Cload n 0 5p
CWO n 0 20f
.ends buf_loop

Vsup vsup 0 {vdd}

* the block itself, tracking, to check the buffer's operating point
Rsupb vsup vddb 0.5
Xbiasb vddb 0 vnb vblfb vblsb bias
Xtapsb vddb 0 vnb vddb vddb vddb vddb ibb taps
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
set wr_singlescale
set wr_vecnames
save v(outb) v(xv1.n) v(xv1.p) v(xv2.n) v(xv2.p) i(v.xi1.vinj) i(v.xi2.vinj)
op
let block = v(outb)
let low = v(xv1.n)
let high = v(xv2.n)
echo "operating point: out $&block (block at 0.25 V), $&low (0.25 V), $&high (0.9 V)"
if abs(block - low) > 1m | abs(low - 0.25) > 5m | abs(high - 0.9) > 5m
  echo "error: the buffer does not follow its input at the operating point"
  quit 1
end
ac dec 40 1e3 1e9
let n1 = v(xv1.n)
let p1 = v(xv1.p)
let i1 = i(v.xi1.vinj)
let n2 = v(xv2.n)
let p2 = v(xv2.p)
let i2 = i(v.xi2.vinj)
wrdata stab_buf.dat n1 p1 i1 n2 p2 i2
.endc
.end
