powerup: supply ramp of 1 us to a working trigger, one bias under the load of 32 channels
.include ip/roc_channel.spice
.include benches/pmt.spice

* The other 31 channels carry what hangs on the bias lines: the taps on vn, the
* fast shaper on vbl_f and the slow shaper on vbl_s, each with its own filter
* and OTA. The taps' other sinks run into diodes sized as the bias diodes of
* the preamp, comparator and hold buffer. Those three blocks are left out of
* the load because no gate of theirs sits on a bias line: a run of 12 us took
* 19 CPU-seconds with one full channel and 125 with four, so 32 full channels
* would take far longer than a bench may.
.subckt channel_load vdd vss vn vbl_f vbl_s
Xtaps vdd vss vn ib_pre ib_fs ib_cmp ib_ss ib_th taps
Xfast vdd vss ifast fsout vbl_f ib_fs fshaper
Xslow vdd vss islow ssout vbl_s ib_ss sshaper
* preamp: two 4/2 diodes
XPB1 ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2 ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* comparator: 6/1 diode
XCMP ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold buffer: 8/2 diode
XTH ib_th ib_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends channel_load

* supply ramp from 0; its dc value gives the final state
Vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
Rsup vsup vdd 0.5

* the chip's bias, the measured channel at code 0, and the load
Xbias vdd 0 vn vbl_f vbl_s bias
Xdut vdd 0 in g0 g1 g2 g3 vth hold trig qout vn vbl_f vbl_s roc_channel
Cqout qout 0 5p
Ctrig trig 0 20f
Vg gs 0 0
Rg0 gs g0 1k
Rg1 gs g1 1k
Rg2 gs g2 1k
Rg3 gs g3 1k
Vhold holds 0 0
Rhold holds hold 1k
Xload1 vdd 0 vn vbl_f vbl_s channel_load
Xload2 vdd 0 vn vbl_f vbl_s channel_load
Xload3 vdd 0 vn vbl_f vbl_s channel_load
Xload4 vdd 0 vn vbl_f vbl_s channel_load
Xload5 vdd 0 vn vbl_f vbl_s channel_load
Xload6 vdd 0 vn vbl_f vbl_s channel_load
Xload7 vdd 0 vn vbl_f vbl_s channel_load
Xload8 vdd 0 vn vbl_f vbl_s channel_load
Xload9 vdd 0 vn vbl_f vbl_s channel_load
Xload10 vdd 0 vn vbl_f vbl_s channel_load
Xload11 vdd 0 vn vbl_f vbl_s channel_load
Xload12 vdd 0 vn vbl_f vbl_s channel_load
Xload13 vdd 0 vn vbl_f vbl_s channel_load
Xload14 vdd 0 vn vbl_f vbl_s channel_load
Xload15 vdd 0 vn vbl_f vbl_s channel_load
Xload16 vdd 0 vn vbl_f vbl_s channel_load
Xload17 vdd 0 vn vbl_f vbl_s channel_load
Xload18 vdd 0 vn vbl_f vbl_s channel_load
Xload19 vdd 0 vn vbl_f vbl_s channel_load
Xload20 vdd 0 vn vbl_f vbl_s channel_load
Xload21 vdd 0 vn vbl_f vbl_s channel_load
Xload22 vdd 0 vn vbl_f vbl_s channel_load
Xload23 vdd 0 vn vbl_f vbl_s channel_load
Xload24 vdd 0 vn vbl_f vbl_s channel_load
Xload25 vdd 0 vn vbl_f vbl_s channel_load
Xload26 vdd 0 vn vbl_f vbl_s channel_load
Xload27 vdd 0 vn vbl_f vbl_s channel_load
Xload28 vdd 0 vn vbl_f vbl_s channel_load
Xload29 vdd 0 vn vbl_f vbl_s channel_load
Xload30 vdd 0 vn vbl_f vbl_s channel_load
Xload31 vdd 0 vn vbl_f vbl_s channel_load

* The chip's threshold DAC keeps vth a fixed offset below vbl_f, the reference
* it takes, so vth follows vbl_f through the ramp. The offset is 0.17 A_1pe,
* A_1pe = 119.0 mV of the typical corner (trigger bench, tt, core extracted).
.param vth_offset=20.2m
Bdac vths 0 V = v(vbl_f) - {vth_offset}
Rvth vths vth 10k

* 0.33 p.e. every microsecond
Xanode in 0 pmt_anode
Vpmt in anode 0
Xp0 anode 0 pmt_pulse q=52.8f t0=0.5u
Xp1 anode 0 pmt_pulse q=52.8f t0=1.5u
Xp2 anode 0 pmt_pulse q=52.8f t0=2.5u
Xp3 anode 0 pmt_pulse q=52.8f t0=3.5u
Xp4 anode 0 pmt_pulse q=52.8f t0=4.5u
Xp5 anode 0 pmt_pulse q=52.8f t0=5.5u
Xp6 anode 0 pmt_pulse q=52.8f t0=6.5u
Xp7 anode 0 pmt_pulse q=52.8f t0=7.5u
Xp8 anode 0 pmt_pulse q=52.8f t0=8.5u
Xp9 anode 0 pmt_pulse q=52.8f t0=9.5u
Xp10 anode 0 pmt_pulse q=52.8f t0=10.5u
Xp11 anode 0 pmt_pulse q=52.8f t0=11.5u
Xp12 anode 0 pmt_pulse q=52.8f t0=12.5u
Xp13 anode 0 pmt_pulse q=52.8f t0=13.5u

.csparam supply={vdd}
.options klu
.save v(trig) v(vth) v(xdut.fsout) i(vpmt)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* final state at full supply
op
let vth_final = v(vth)
let fsout_final = v(xdut.fsout)
if fsout_final - vth_final lt 5m
  echo "error: fsout rests within 5 mV of the threshold at full supply"
  quit 1
end
set vth_final = "$&vth_final"
set fsout_final = "$&fsout_final"

* from an unpowered state: uic, so no operating point picks the start
tran 0.2n 14u 0 20n uic
wrdata powerup.dat v(trig) v(vth) v(xdut.fsout) i(vpmt)
shell PYTHONPATH=$ROOT python3 -m meas.powerup powerup.dat $vth_final $fsout_final $&supply
.endc
.end
