model_blocks: preamp on its real shapers at code 15, charges for the model's fit and its checks
* Filled in by python3 -m meas.model (meas/model_plan.py), which replaces the $$names.
.include $header
.include $netlist
.include $root/benches/pmt.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* bias, the channel's taps, and the blocks under fit; ammeters in the bank outputs
Xbias vdd 0 vn vbl_f vbl_s bias
Xtaps vdd 0 vn ib_pre ib_fs ib_cmp ib_ss ib_th taps
Xpre vdd 0 in g0 g1 g2 g3 ifast_pin islow_pin ib_pre preamp
Vmf ifast_pin ifast 0
Vms islow_pin islow 0
Xfast vdd 0 ifast fsout vbl_f ib_fs fshaper
Xslow vdd 0 islow ssout vbl_s ib_ss sshaper
Xth vdd 0 ssout hold qout ib_th th
Cqout qout 0 5p
* the comparator's input, which this bench does not place
Cfsout fsout 0 20f

* code 15 and tracking, through the drivers' resistance
Vhigh high 0 {vdd}
Rg0 high g0 1k
Rg1 high g1 1k
Rg2 high g2 1k
Rg3 high g3 1k
Vhold holds 0 0
Rhold holds hold 1k

Xanode in 0 pmt_anode
$pulses

.save v(in) v(fsout) v(ssout) i(vmf) i(vms)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n $stop 0 10n
wrdata model_blocks.dat v(in) v(fsout) v(ssout) i(vmf) i(vms)
.endc
.end
