fast shaper OTA loop gain by double injection
* loop opened at the OTA output: Vi in series, Ii shunt into the network side
.include ip/fshaper.spice
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vblsrc vblsrc 0 1.0
Rbl vblsrc vbl 10k
Iib ib 0 10u
Xota vdd 0 vbl inm a ib vcp fs_ota
Vi a b dc 0 ac 1
Ii 0 b dc 0 ac 0

* feedback and coupling, values from ip/fshaper.spice
Xrf inm b 0 sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rf_l}
Xcf inm b sky130_fd_pr__cap_mim_m3_1 w={fs_cf_w} l={fs_cf_w}
Xrin m inm 0 sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rin_l}
Xcc x m sky130_fd_pr__cap_mim_m3_1 w={fs_cc_w} l={fs_cc_w}
Cw_inm inm 0 {fs_wire_inm}

* X node, loaded by the real preamp at code 15 (its ifast pin), with the
* block's standing current as a bench source
Xrx x 0 0 sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rx_l}
Xcx x 0 sky130_fd_pr__cap_mim_m3_1 w={fs_cx_w} l={fs_cx_w}
Cw_x x 0 {fs_wire_x}
Ixrest 0 x 8u
Xpre vdd 0 in vdd vdd vdd vdd x islow ibp preamp
Iibp ibp 0 10u
Cin in 0 5p
Rslow islow sl 4k
Cslow islow 0 20p
Vsl sl 0 0.25

* comparator input and wire
Vthsrc vthsrc 0 0.98
Rth vthsrc vth 10k
Iibc ibc 0 10u
Xcmp vdd 0 vth b trig ibc comp
Ct trig 0 20f
Cw b 0 20f

.control
set num_threads=1
save a b i(vi)
op
let vop = v(b)
let op_good = abs(vop - 1.0) lt 0.02
ac dec 40 100k 3g
let tv = -v(a)/v(b)
alter Vi acmag=0
alter Ii acmag=1
ac dec 40 100k 3g
let ti = -i(vi)/(1+i(vi))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tm = mag(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = 0
let t_low = -1
meas ac fc when tm=1 fall=1 > /dev/null
meas ac phc find tph when tm=1 fall=1 > /dev/null
meas ac t_low find tm at=1e6 > /dev/null
if fc > 0 & t_low > 0 & op1.op_good
  let pm = 180 + phc
  let fc_mhz = fc/1e6
  let t_db = 20*log10(t_low)
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&fc_mhz"
  echo "loop_gain_1mhz_db = $&t_db"
else
  echo "no crossover, or the OTA output is off its baseline"
end
.endc
.end
