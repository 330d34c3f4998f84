fast shaper: OTA loop gain by double injection at the OTA output, gain codes 0 and 15
.include ip/fshaper.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xbias vdd 0 vn vbl_f vbl_s bias
Xtaps vdd 0 vn ib_pre ib_fs ib_cmp ib_ss vdd taps

* X is loaded by the real preamp at the code on its pins, with the PMT's
* 5 pF on its input and its slow bank into the real slow shaper
Xpre vdd 0 in g0 g1 g2 g3 x islow ib_pre preamp
Cin in 0 5p
Vg0 g0s 0 0
Vg1 g1s 0 0
Vg2 g2s 0 0
Vg3 g3s 0 0
Rg0 g0s g0 1k
Rg1 g1s g1 1k
Rg2 g2s g2 1k
Rg3 g3s g3 1k
Xslow vdd 0 islow ssout vbl_s ib_ss sshaper

* The block's network around its OTA, with its values, as in ip/fshaper.spice
* (the drawn block cannot be broken at its OTA output)
Xrvf vbl_f vblf 0 sky130_fd_pr__res_high_po w=0.35 l=502
Xcvf 0 vblf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xota vdd 0 vblf inm p ib_fs vcp fs_ota
Xrx x 0 0 sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rx_l}
Xcx x 0 sky130_fd_pr__cap_mim_m3_1 w={fs_cx_w} l={fs_cx_w}
Xstand x gx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38
Xrflt vcp gx 0 sky130_fd_pr__res_high_po w=0.35 l=502
Xcflt vdd gx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xclamp 0 vclamp x vdd sky130_fd_pr__pfet_01v8_lvt w={fs_clamp_w} l=0.35 nf=8 ad={0.29*fs_clamp_w/8*5} as={0.29*fs_clamp_w/8*4} pd={2*fs_clamp_w/8*5+2.9} ps={2*fs_clamp_w/8*4+2.32}
Xcsrc crep gx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcrep vclamp vclamp crep vdd sky130_fd_pr__pfet_01v8_lvt w={fs_clamp_w/16} l=0.35 ad={0.29*fs_clamp_w/16} as={0.29*fs_clamp_w/16} pd={2*fs_clamp_w/16+0.58} ps={2*fs_clamp_w/16+0.58}
Xcres vclamp 0 0 sky130_fd_pr__res_high_po w={fs_r_w} l={fs_clamp_l}
Xcdec vclamp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xcc x m sky130_fd_pr__cap_mim_m3_1 w={fs_cc_w} l={fs_cc_w}
Xrin m inm 0 sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rin_l}
Xrf1 inm rf 0 sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rf_l/2}
Xrf2 rf n 0 sky130_fd_pr__res_high_po w={fs_r_w} l={fs_rf_l/2}
Xcf inm n sky130_fd_pr__cap_mim_m3_1 w={fs_cf_w} l={fs_cf_w}

* loop break at the OTA output
Vinj n p dc 0 ac 1
Iinj 0 n dc 0 ac 0

* comparator on fsout, its threshold set below the baseline after the operating point
Vthr vths 0 0.98
Rth vths vth 10k
Xcmp vdd 0 vth n trig ib_cmp comp
Ct trig 0 20f

.csparam supply={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save n p vbl_f vinj#branch

* Each code: its operating point, then one ac run with each injection. The
* vectors of loop k (code 0, then 15) are named as meas.loop reads them.
set k = 0
foreach level 0 $&supply
  let k = $k + 1
  set k = "$&k"
  alter vg0 dc = $level
  alter vg1 dc = $level
  alter vg2 dc = $level
  alter vg3 dc = $level
  op
  let vth_level = v(vbl_f) - 21m
  alter vthr dc = $&vth_level
  let offset = abs(v(n) - v(vbl_f))
  if offset gt 20m
    echo "error: fsout rests $&offset V off the baseline reference"
    quit 1
  end
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 100k 3g
  set voltage_plot = $curplot
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 100k 3g
  let n$k = {$voltage_plot}.v(n)
  let p$k = {$voltage_plot}.v(p)
  let i$k = i(vinj)
  set current_plot$k = $curplot
end
let n1 = {$current_plot1}.n1
let p1 = {$current_plot1}.p1
let i1 = {$current_plot1}.i1
wrdata stab_fast.dat n1 p1 i1 n2 p2 i2
.endc
.end
