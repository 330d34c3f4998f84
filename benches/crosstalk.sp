crosstalk: 100 p.e. into channel a at code 15, channel b on the same bias stays silent
.include ip/roc_channel.spice
.include benches/pmt.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* the chip's bias, shared by both channels
Xbias vdd 0 vn vbl_f vbl_s bias
Xa vdd 0 in_a ga0 ga1 ga2 ga3 vth_a hold trig_a qout_a vn vbl_f vbl_s roc_channel
Xb vdd 0 in_b gb0 gb1 gb2 gb3 vth_b hold trig_b qout_b vn vbl_f vbl_s roc_channel
Cqout_a qout_a 0 5p
Cqout_b qout_b 0 5p
Ctrig_a trig_a 0 20f
Ctrig_b trig_b 0 20f

* one threshold, each channel through its own 10k
Vvth vths 0 0.3
Rvth_a vths vth_a 10k
Rvth_b vths vth_b 10k
Vhold holds 0 0
Rhold holds hold 1k

* code 15 on each channel's own pins
Vg gs 0 {vdd}
Rga0 gs ga0 1k
Rga1 gs ga1 1k
Rga2 gs ga2 1k
Rga3 gs ga3 1k
Rgb0 gs gb0 1k
Rgb1 gs gb1 1k
Rgb2 gs gb2 1k
Rgb3 gs gb3 1k

* 100 p.e. into a, nothing into b
Xanode_a in_a 0 pmt_anode
Xanode_b in_b 0 pmt_anode
Xpulse in_a 0 pmt_pulse q=16p t0=1u

* The threshold sits a fixed 0.17 A_1pe below vbl_f, with A_1pe = 119.0 mV of
* the typical corner (trigger bench, tt, core extracted), set once from the
* operating point as the chip's threshold DAC would hold it.
.param vth_offset=20.2m
.csparam offset={vth_offset}
.csparam supply={vdd}
.options klu
.save v(xb.fsout) v(vth_b) v(vbl_f) v(trig_a) v(trig_b)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vth_level = v(vbl_f) - offset
alter vvth dc = $&vth_level
if v(xb.fsout) - vth_level lt 5m
  echo "error: channel b's fsout rests within 5 mV of the threshold"
  quit 1
end

* b's shift is read from the pulse's onset, 10 ns before its peak, to the end
tran 0.1n 2.5u 0 2n
wrdata crosstalk.dat v(xb.fsout) v(vth_b) v(vbl_f) v(trig_a) v(trig_b)
shell PYTHONPATH=$ROOT python3 -m meas.crosstalk crosstalk.dat 0.99e-6 2.5e-6 $&supply
echo "note: b_shift_31_mv and b_toward_31_mv are b_shift_mv and b_toward_mv times 31, a linear scaling of this one-aggressor run"
.endc
.end
