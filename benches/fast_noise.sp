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

* comparator as load, threshold below the baseline as in use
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

* A_1pe at code 0
tran 0.2n 1.7u 0 20n
meas tran base avg v(xdut.fsout) from=1u to=1.48u
meas tran low min v(xdut.fsout) from=1.48u to=1.6u
let a1pe = base - low
if a1pe < 10m
  echo "error: 1 p.e. gave no fast signal"
  quit 1
end
* kept as variables: the next analyses open plots of their own
set amplitude = "$&a1pe"
set baseline = "$&base"

* noise at code 15; the default solver, since KLU breaks .noise
alter vg0 dc = $&supply
alter vg1 dc = $&supply
alter vg2 dc = $&supply
alter vg3 dc = $&supply
op
let vfs = v(xdut.fsout)
if abs(vfs - $baseline) > 50m
  echo "error: the code 15 operating point is not the baseline of the transient"
  quit 1
end
noise v(xdut.fsout) vvth dec 20 1k 5g
setplot noise2
let noise_uv = onoise_total*1e6
let noise_pe = onoise_total/$amplitude
let a1pe_mv = $amplitude*1e3
echo "a1pe_mv = $&a1pe_mv"
echo "noise_uv = $&noise_uv"
echo "noise_pe = $&noise_pe"
.endc
.end
