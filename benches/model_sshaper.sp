model_sshaper: slow shaper alone on a 3 ns current pulse into Y, small charges and overloads
* Filled in by python3 -m meas.model (meas/model_plan.py), which replaces the $$names.
.include $header
.include $netlist
.include $root/benches/pmt.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

Xbias vdd 0 vn vbl_f vbl_s bias
Xtaps vdd 0 vn ib_pre ib_fs ib_cmp ib_ss ib_th taps
Xslow vdd 0 islow ssout vbl_s ib_ss sshaper
Xth vdd 0 ssout hold qout ib_th th
Cqout qout 0 5p
Vhold holds 0 0
Rhold holds hold 1k

* the slow bank's pulse, pushed into Y
$pulses

.save v(ssout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n $stop 0 10n
wrdata model_sshaper.dat v(ssout)
.endc
.end
