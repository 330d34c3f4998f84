thr_spread: untrimmed trigger threshold of two channels on one bias, gain code 0, in p.e.
.include ip/roc_channel.spice
.include benches/pmt.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* the chip's bias, shared by its channels
Xbias vdd 0 vn vbl_f vbl_s bias
Xa vdd 0 in_a ga0 ga1 ga2 ga3 vth_a hold trig_a qout_a vn vbl_f vbl_s roc_channel
Xb vdd 0 in_b gb0 gb1 gb2 gb3 vth_b hold trig_b qout_b vn vbl_f vbl_s roc_channel
Cqout_a qout_a 0 5p
Cqout_b qout_b 0 5p
Ctrig_a trig_a 0 20f
Ctrig_b trig_b 0 20f

* The chip's one threshold reaches each channel through its own 10k, so that
* one comparator's kickback does not move the other's threshold.
Vvth vths 0 0.3
Rvth_a vths vth_a 10k
Rvth_b vths vth_b 10k
Vhold holds 0 0
Rhold holds hold 1k

* gain code 0 on each channel's own pins
Vg gs 0 0
Rga0 gs ga0 1k
Rga1 gs ga1 1k
Rga2 gs ga2 1k
Rga3 gs ga3 1k
Rgb0 gs gb0 1k
Rgb1 gs gb1 1k
Rgb2 gs gb2 1k
Rgb3 gs gb3 1k

* one charge of v(qpe_a) p.e. into channel a and v(qpe_b) p.e. into b
.param pulse_time=30n
Vqpe_a qpe_a 0 0.1
Vqpe_b qpe_b 0 0.1
Xanode_a in_a 0 pmt_anode
Xanode_b in_b 0 pmt_anode
Xpulse_a in_a 0 qpe_a pmt_scaled q=160f t0={pulse_time}
Xpulse_b in_b 0 qpe_b pmt_scaled q=160f t0={pulse_time}

* The threshold sits a fixed 0.17 A_1pe below vbl_f, with A_1pe = 119.0 mV of
* the typical corner without mismatch (trigger bench, tt, fast shaper and
* comparator extracted).
.param vth_offset=20.2m
.csparam offset={vth_offset}
.csparam supply={vdd}
* KLU solves the two drawn cores faster
.options klu
.save v(xa.fsout) v(xb.fsout) v(trig_a) v(trig_b) v(vbl_f)
.control
set num_threads=1

* The threshold charge of each channel is bracketed between a charge that does
* not fire and one that does, and each bracket is closed to 0.006 p.e. (+-0.003
* about the result). Both channels run in the same transients, so the search
* state is a pair of values (a, b). It is made in the const plot and written
* there as const.NAME, because every analysis opens a plot of its own.
setplot const
let base = vector(2)
let vth_level = 0
let qa = vector(2)
let qb = vector(2)*0 + 0.5
let ga = vector(2)
let gb = vector(2)
let side = vector(2)
let bisect = vector(2)
let open = vector(2)
let q = vector(2)
let limit = supply - 0.1m

* threshold a fixed offset below the shared baseline reference
op
let const.vth_level = v(vbl_f) - offset
alter vvth dc = $&vth_level
let half = supply/2
set half = "$&half"
let pair = vector(2)
let pair[0] = v(xa.fsout)
let pair[1] = v(xb.fsout)
let const.base = pair
let over = pair - vth_level
if vecmin(over) lt 1m
  echo "error: fsout rests at or below the threshold"
  quit 1
end

* 0.5 p.e. must fire; its fsout swing gives the charge at which fsout just
* reaches vth, and 0.8 of that is the lower end, which must not fire
alter vqpe_a dc = 0.5
alter vqpe_b dc = 0.5
tran 0.1n 130n 0 5n
meas tran top_a max v(trig_a) from=20n to=130n
meas tran top_b max v(trig_b) from=20n to=130n
meas tran low_a min v(xa.fsout) from=20n to=130n
meas tran low_b min v(xb.fsout) from=20n to=130n
if top_a lt $half | top_b lt $half
  echo "error: 0.5 p.e. does not fire the trigger"
  quit 1
end
let pair = vector(2)
let pair[0] = top_a
let pair[1] = top_b
let level = pair*(pair gt 1u) + 1u*(pair le 1u)
let level = level*(level lt limit) + limit*(level ge limit)
let const.gb = ln(level/(supply - level))
let pair[0] = low_a
let pair[1] = low_b
let const.qa = 0.8*0.5*(base - vth_level)/(base - pair)
if vecmin(qa) lt 0.01 | vecmax(qa) gt 0.4
  echo "error: the lower end of a bracket lies outside 0.01 to 0.4 p.e."
  quit 1
end
let q_a = qa[0]
let q_b = qa[1]
alter vqpe_a dc = $&q_a
alter vqpe_b dc = $&q_b
tran 0.1n 130n 0 5n
meas tran top_a max v(trig_a) from=20n to=130n
meas tran top_b max v(trig_b) from=20n to=130n
if top_a gt $half | top_b gt $half
  echo "error: the lower end of a bracket fires the trigger"
  quit 1
end
let pair = vector(2)
let pair[0] = top_a
let pair[1] = top_b
let level = pair*(pair gt 1u) + 1u*(pair le 1u)
let level = level*(level lt limit) + limit*(level ge limit)
let const.ga = ln(level/(supply - level))

* Each new charge is a secant step on the log-odds of trig's peak against
* half supply, which is continuous in charge and changes sign exactly where
* the trigger starts to fire; a second move of the same end halves the other
* end's value (Illinois), and a step that fails to halve its bracket is
* followed by a bisection.
set runs = 2
while $runs lt 14
  let const.open = (qb - qa) gt 0.006
  if vecmax(open) lt 0.5
    break
  end
  let secant = (qa*gb - qb*ga)/(gb - ga)
  let const.q = bisect*(qa + qb)/2 + (1 - bisect)*secant
  let q_a = q[0]
  let q_b = q[1]
  alter vqpe_a dc = $&q_a
  alter vqpe_b dc = $&q_b
  tran 0.1n 130n 0 5n
  meas tran top_a max v(trig_a) from=20n to=130n
  meas tran top_b max v(trig_b) from=20n to=130n
  let pair = vector(2)
  let pair[0] = top_a
  let pair[1] = top_b
  let level = pair*(pair gt 1u) + 1u*(pair le 1u)
  let level = level*(level lt limit) + limit*(level ge limit)
  let g = ln(level/(supply - level))
  let up = (pair gt $half)*open
  let down = (pair le $half)*open
  let new_qa = down*q + (1 - down)*qa
  let new_qb = up*q + (1 - up)*qb
  let const.ga = down*g + (1 - down)*ga*(1 - 0.5*up*(side eq -1))
  let const.gb = up*g + (1 - up)*gb*(1 - 0.5*down*(side eq 1))
  let const.side = down - up + (1 - open)*side
  let const.bisect = (new_qb - new_qa) gt (qb - qa)/2
  let const.qa = new_qa
  let const.qb = new_qb
  let n = $runs + 1
  set runs = "$&n"
end
let width = vecmax(qb - qa)
if width gt 0.006
  echo "error: a threshold bracket did not close in 14 runs"
  quit 1
end
let thr = (qa + qb)/2
let thr_pe = thr[0]
let thr_b_pe = thr[1]
let thr_diff_pe = (thr[0] - thr[1])/sqrt(2)
echo "runs = $runs"
echo "thr_b_pe = $&thr_b_pe"
echo "thr_diff_pe = $&thr_diff_pe"
echo "thr_pe = $&thr_pe"
.endc
.end
