fast_noise: rms noise at the comparator input, gain code 15, in p.e. of gain code 0
.include ip/roc_channel.spice
.include benches/pmt.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
* the chip's bias, shared by its channels
Xbias vdd 0 vn vbl_f vbl_s bias
Xdut vdd 0 in g0 g1 g2 g3 vth hold trig qout vn vbl_f vbl_s roc_channel
Cqout qout 0 5p
Ctrig trig 0 20f

* comparator as load, threshold set below the baseline after the calibration
Vvth vths 0 dc 0.3 ac 1
Rvth vths vth 10k
Vhold holds 0 0
Rhold holds hold 1k

* gain pins, code 0 for the amplitude, then code 15 for the noise
Vg0 g0s 0 0
Vg1 g1s 0 0
Vg2 g2s 0 0
Vg3 g3s 0 0
Rg0 g0s g0 1k
Rg1 g1s g1 1k
Rg2 g2s g2 1k
Rg3 g3s g3 1k

Xanode in 0 pmt_anode
Xp anode 0 pmt_pulse q=160f t0=1.5u
Vpmt in anode 0

.csparam supply={vdd}
* .save is left out: it would also drop the noise vectors
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The comparator loads fsout by a few percent more near its working point than
* with vth far below, so vth starts 0.17 of the design A_1pe (120 mV) below vbl_f.
op
let vth_start = v(vbl_f) - 20.4m
alter vvth dc = $&vth_start

* A_1pe at code 0, read by meas.calibration, and the threshold as in use
tran 0.2n 1.7u 0 20n
wrdata fast_noise_cal.dat v(xdut.fsout) v(vbl_f)
shell PYTHONPATH=$ROOT python3 -m meas.calibration fast_noise_cal.dat fast_noise_cal.ngs 1.5e-6
source fast_noise_cal.ngs
alter vvth dc = $vth_cal

* noise at code 15; the default solver, since KLU breaks .noise
alter vg0 dc = $&supply
alter vg1 dc = $&supply
alter vg2 dc = $&supply
alter vg3 dc = $&supply
op
let vfs = v(xdut.fsout)
if abs(vfs - $fast_baseline) > 50m
  echo "error: the code 15 operating point is not the baseline of the transient"
  quit 1
end
* noise leaves its integrated plot as the current one
noise v(xdut.fsout) vvth dec 20 1k 5g
let noise_uv = onoise_total*1e6
let noise_pe = onoise_total/$a1pe
echo "noise_uv = $&noise_uv"
echo "noise_pe = $&noise_pe"
.endc
.end
