fast_tp: fast-shaper peaking time for 1 p.e. at gain codes 0 and 15
.include ip/roc_channel.spice
.include benches/pmt.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
* the chip's bias, shared by its channels
Xbias vdd 0 vn vbl_f vbl_s bias
Xdut vdd 0 in g0 g1 g2 g3 vth hold trig qout vn vbl_f vbl_s roc_channel
Cqout qout 0 5p
Ctrig trig 0 20f

* comparator as load, its threshold set below the baseline as in use
Vvth vths 0 0.3
Rvth vths vth 10k
Vhold holds 0 0
Rhold holds hold 1k

* code 0, then code 15 from 2 us
Vg0 g0s 0 pwl(0 0 2u 0 2.002u {vdd})
Vg1 g1s 0 pwl(0 0 2u 0 2.002u {vdd})
Vg2 g2s 0 pwl(0 0 2u 0 2.002u {vdd})
Vg3 g3s 0 pwl(0 0 2u 0 2.002u {vdd})
Rg0 g0s g0 1k
Rg1 g1s g1 1k
Rg2 g2s g2 1k
Rg3 g3s g3 1k

* 1 p.e. at each code; Vpmt measures the anode current
Xanode in 0 pmt_anode
Vpmt in anode 0
Xp0 anode 0 pmt_pulse q=160f t0=1.5u
Xp15 anode 0 pmt_pulse q=160f t0=3.5u

.save i(vpmt) v(xdut.fsout) v(g3) v(vbl_f)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The comparator loads fsout by a few percent more near its working point than
* with vth far below, so vth starts 0.17 of the design A_1pe (120 mV) below vbl_f.
op
let vth_start = v(vbl_f) - 20.4m
alter vvth dc = $&vth_start

tran 0.1n 4u 0 10n
wrdata fast_tp.dat i(vpmt) v(xdut.fsout) v(g3)
.endc
.end
