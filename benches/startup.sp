startup: bias under 32 channels' load after supply ramps of 1 us and 1 ms against a forced start

* Each bias carries 32 channels: what hangs on its lines, as in the powerup
* bench (taps on vn, fast shaper on vbl_f, slow shaper on vbl_s), with the
* taps' other sinks into diodes sized as the blocks' own. Channel 0's preamp
* diodes return through a zero-volt source that measures its tap current.
.subckt channel_load vdd vss vn vbl_f vbl_s pre_supply
Xtaps vdd vss vn ib_pre ib_fs ib_cmp ib_ss ib_th taps
Xfast vdd vss ifast fsout vbl_f ib_fs fshaper
Xslow vdd vss islow ssout vbl_s ib_ss sshaper
* preamp: two 4/2 diodes
XPB1 ib_pre ib_pre pre_supply pre_supply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2 ib_pre ib_pre pre_supply pre_supply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* comparator: 6/1 diode
XCMP ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold buffer: 8/2 diode
XTH ib_th ib_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends channel_load

* The kit's models take about 1 MB a transistor in ngspice, so one loaded
* bias is ramped twice (1 us, then 1 ms, by alterparam) rather than two
* loaded biases at once. The forced start's load is channel 0 alone: the
* other channels draw no DC current from vn, vbl_f or vbl_s, and the supplies
* are ideal, so their supply current does not move the forced start.
.param ramp=1u

* ramped bias
Vramp vramp 0 pwl(0 0 {ramp} {vdd})
Xramp vramp 0 vn_r vblf_r vbls_r bias
Vmr vramp lpre_r 0
Xload0 vramp 0 vn_r vblf_r vbls_r lpre_r channel_load
Xload1 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload2 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload3 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload4 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload5 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload6 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload7 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload8 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload9 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload10 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload11 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload12 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload13 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload14 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload15 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload16 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload17 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload18 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload19 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload20 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload21 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload22 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload23 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload24 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload25 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload26 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload27 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload28 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload29 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload30 vramp 0 vn_r vblf_r vbls_r vramp channel_load
Xload31 vramp 0 vn_r vblf_r vbls_r vramp channel_load

* forced start: core alone, kicked by a bench current that ends at 200 ns
Vforced vforced 0 {vdd}
Xforced vforced 0 vn_x vp_x vblf_x vbls_x bias_core
Ikick vp_x vn_x pwl(0 0 10n 20u 200n 20u 210n 0)
Vmx vforced lpre_x 0
Xloadx vforced 0 vn_x vblf_x vbls_x lpre_x channel_load

.options klu
.save i(vmr) i(vmx) v(vblf_x) v(vbls_x)
.control
set num_threads=1
* start from an unpowered state: a tran with uic, so the operating point cannot pick a state
tran 20n 200u 0 2u uic
meas tran i_fast find i(vmr) at=195u
meas tran i_forced_fast find i(vmx) at=195u
set first_fast = "$&i_fast"
set first_forced = "$&i_forced_fast"

alterparam ramp=1m
reset
tran 20n 1.1m 0 2u uic
meas tran i_slow find i(vmr) at=1.09m
meas tran i_forced find i(vmx) at=1.09m
meas tran vblf find v(vblf_x) at=1.09m
meas tran vbls find v(vbls_x) at=1.09m
if (i_forced < 1u)
  echo "error: the forced start did not start"
  quit 1
end
let i_fast = $first_fast
let i_forced_fast = $first_forced
if (abs(i_forced_fast/i_forced - 1) > 1e-3)
  echo "error: the forced start differs between the two runs"
  quit 1
end
let r_fast = min(vecmin(i_fast/i_forced), vecmin(i_forced/i_fast))
let r_slow = min(vecmin(i_slow/i_forced), vecmin(i_forced/i_slow))
let i_ratio = min(r_fast, r_slow)
let i_ua = i_forced*1e6
echo "i_forced_ua = $&i_ua"
echo "vbl_f = $&vblf"
echo "vbl_s = $&vbls"
echo "i_ratio = $&i_ratio"
.endc
.end
