fast shaper alone: peaking time and amplitude for 1 p.e. at gain code 0
.include ip/fshaper.spice
.include benches/pmt.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Iib ib 0 10u
Vblsrc vblsrc 0 1.0
Rbl vblsrc vbl 10k
Xdut vdd 0 ifast fsout vbl ib fshaper

* the preamp's ifast pin at code 15, and the comparator's input pair as load
Cpin ifast 0 0.3p
Cload fsout 0 0.1p

* 1 p.e. at code 0: the fast bank's unit branch passes half of the 160 fC
Xpe 0 ifast pmt_pulse q=80f t0=200n

.save v(fsout) v(ifast)
.control
set num_threads=1
tran 0.05n 300n 0 0.1n
let t0 = 200n
let base = -1
let x_rest = -1
let t_peak = -1
let low = 10
meas tran base avg v(fsout) from=150n to=195n
meas tran x_rest avg v(ifast) from=150n to=195n
let slope = deriv(v(fsout))
meas tran t_peak when slope=0 cross=1 from=201n to=260n
meas tran low find v(fsout) at=$&t_peak
let tp_ns = (t_peak - t0)*1e9
let amp_mv = (base - low)*1e3
if abs(base - 1.0) lt 0.05 & x_rest gt 0.2 & t_peak gt t0 & t_peak lt 240n & amp_mv gt 10
  echo "tp_ns = $&tp_ns"
  echo "amp_mv = $&amp_mv"
  echo "x_rest_v = $&x_rest"
else
  echo "error: no negative peak inside the window, or the shaper is off its rest point"
end
.endc
.end
