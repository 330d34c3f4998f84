comparator alone: threshold crossing to trig at 10 mV overdrive on a 1 p.e. slope
.include ip/comp.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Iib ib 0 10u
Xdut vdd 0 vth fsout trig ib comp
* the hit latch's input
Ctrig trig 0 20f

* threshold 20 mV below a 1.0 V baseline, as in the channel
Vvth vths 0 0.98
Rvth vths vth 10k

* fsout falls at 12 mV/ns (1 p.e. at code 0 reaches 120 mV in about 10 ns),
* first to 10 mV past the threshold, then to 10 mV short of it
Vsig sig 0 pwl(0 1.0 200n 1.0 202.5n 0.97 400n 0.97 410n 1.0 600n 1.0 601.67n 0.99 800n 0.99 810n 1.0)
Rsig sig fsout 1k

.csparam supply={vdd}
.save v(fsout) v(trig)
.control
set num_threads=1
tran 0.05n 1u 0 0.1n
let half = supply/2
let t_cross = -1
let t_trig = -1
let high_over = -1
let high_under = -1
let low_before = supply
meas tran t_cross when v(fsout)=0.98 fall=1
meas tran t_trig when v(trig)=$&half rise=1
meas tran high_over max v(trig) from=190n to=450n
meas tran high_under max v(trig) from=590n to=850n
meas tran low_before max v(trig) from=100n to=195n
if low_before lt half & high_over gt half & t_cross gt 0 & t_trig gt t_cross & t_trig lt 450n
  let delay_ns = (t_trig - t_cross)*1e9
  let fires_under = high_under gt half
  echo "delay_ns = $&delay_ns"
  echo "fires_under = $&fires_under"
else
  echo "error: trig did not rise once on the overdriven ramp alone"
end
.endc
.end
