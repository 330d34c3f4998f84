power: idle supply power of the whole channel at gain codes 0 and 15
.include ip/roc_channel.spice
.include benches/pmt.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
* the chip's bias, shared by its channels
Xbias vdd 0 vn vbl_f vbl_s bias
Xdut vdd 0 in g0 g1 g2 g3 vth hold trig qout vn vbl_f vbl_s roc_channel
Cqout qout 0 5p
Ctrig trig 0 20f
Xanode in 0 pmt_anode

* threshold below the baseline as in use (set after the operating point); track mode
Vvth vths 0 0.3
Rvth vths vth 10k
Vhold holds 0 0
Rhold holds hold 1k

* code 0, then code 15 from 3 us
Vg0 g0s 0 pwl(0 0 3u 0 3.002u {vdd})
Vg1 g1s 0 pwl(0 0 3u 0 3.002u {vdd})
Vg2 g2s 0 pwl(0 0 3u 0 3.002u {vdd})
Vg3 g3s 0 pwl(0 0 3u 0 3.002u {vdd})
Rg0 g0s g0 1k
Rg1 g1s g1 1k
Rg2 g2s g2 1k
Rg3 g3s g3 1k

.csparam supply={vdd}
.save i(vsup) v(vbl_f)
.control
set num_threads=1
* vth 0.17 of the design A_1pe (120 mV) below vbl_f
op
let vth_start = v(vbl_f) - 20.4m
alter vvth dc = $&vth_start

* idle power from a transient, after settling (an operating point can pick a dead state)
tran 1n 5.5u 0 20n
meas tran i0 avg i(vsup) from=2u to=3u
meas tran i15 avg i(vsup) from=4.5u to=5.5u
let p0_mw = -i0*supply*1e3
let p15_mw = -i15*supply*1e3
let p_mw = max(p0_mw, p15_mw)
if p0_mw < 0.1
  echo "error: the channel draws almost no current; the bias did not start"
  quit 1
end
echo "p0_mw = $&p0_mw"
echo "p15_mw = $&p15_mw"
echo "p_mw = $&p_mw"
.endc
.end
