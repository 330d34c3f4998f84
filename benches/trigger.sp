trigger: 53 fC fires and 1 us without charge stays silent, gain codes 0 and 15
.include ip/roc_channel.spice
.include benches/pmt.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
* the chip's bias, shared by its channels
Xbias vdd 0 vn vbl_f vbl_s bias
Xdut vdd 0 in g0 g1 g2 g3 vth hold trig qout vn vbl_f vbl_s roc_channel
Cqout qout 0 5p
Ctrig trig 0 20f

* threshold from the bench, set before and after the calibration run
Vvth vths 0 0.3
Rvth vths vth 10k
Vhold holds 0 0
Rhold holds hold 1k

* code 0, then code 15 from 3.5 us
Vg0 g0s 0 pwl(0 0 3.5u 0 3.502u {vdd})
Vg1 g1s 0 pwl(0 0 3.5u 0 3.502u {vdd})
Vg2 g2s 0 pwl(0 0 3.5u 0 3.502u {vdd})
Vg3 g3s 0 pwl(0 0 3.5u 0 3.502u {vdd})
Rg0 g0s g0 1k
Rg1 g1s g1 1k
Rg2 g2s g2 1k
Rg3 g3s g3 1k

* each charge is followed by 1 us for its trigger and 1 us without charge
.param cal=1
Xanode in 0 pmt_anode
Vpmt in anode 0
Xcal anode 0 pmt_pulse q={cal*160f} t0=1.5u
Xlo anode 0 pmt_pulse q={(1-cal)*53f} t0=1.5u
Xhi anode 0 pmt_pulse q={(1-cal)*53f} t0=5u

.save i(vpmt) v(xdut.fsout) v(trig) v(g3) v(vbl_f)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The comparator loads fsout by a few percent more near its working point than
* with vth far below, so vth starts 0.17 of the design A_1pe (120 mV) below vbl_f.
op
let vth_start = v(vbl_f) - 20.4m
alter vvth dc = $&vth_start

* calibration: A_1pe from 1 p.e. at code 0, read by meas.calibration
tran 0.2n 1.7u 0 20n
wrdata trigger_cal.dat v(xdut.fsout) v(vbl_f)
shell PYTHONPATH=$ROOT python3 -m meas.calibration trigger_cal.dat trigger_cal.ngs 1.5e-6
source trigger_cal.ngs

alterparam cal=0
reset
alter vvth dc = $vth_cal
tran 0.2n 7u 0 20n
wrdata trigger.dat i(vpmt) v(trig) v(g3)
.endc
.end
