model_record: the Verilog-A channel at code 15 on the anode model, fitted at this corner
* Filled in by python3 -m meas.model (meas/model_plan.py), which replaces the $$names.
.param vdd=$vdd
.temp $temp
.include $root/benches/pmt.spice

Vsup vdd 0 {vdd}
Nchannel vdd 0 in g0 g1 g2 g3 vth hold trig qout fsout ssout fitted
.model fitted roc_channel $parameters
Cqout qout 0 5p
Ctrig trig 0 20f

* code 15, through the drivers' resistance
Vhigh high 0 {vdd}
Rg0 high g0 1k
Rg1 high g1 1k
Rg2 high g2 1k
Rg3 high g3 1k
Vvth vth 0 $vth
Vhold holds 0 pwl($holds)
Rhold holds hold 1k

Xanode in 0 pmt_anode
$pulses

.save v(ssout) v(hold) v(qout) v(fsout)
.control
pre_osdi $osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n $stop 0 10n
wrdata $data v(ssout) v(hold) v(qout) v(fsout)
.endc
.end
