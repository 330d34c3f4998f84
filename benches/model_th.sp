model_th: track and hold alone, held against tracked level over its input range
* Filled in by python3 -m meas.model (meas/model_plan.py), which replaces the $$names.
.include $header
.include $netlist

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

Xbias vdd 0 vn vbl_f vbl_s bias
Xtaps vdd 0 vn ib_pre ib_fs ib_cmp ib_ss ib_th taps
Xth vdd 0 level hold qout ib_th th
Cqout qout 0 5p

* input levels in steps, each held once, through the slow shaper's output resistance
Vlevel levels 0 pwl($levels)
Rlevel levels level 100
Vhold holds 0 pwl($holds)
Rhold holds hold 1k

.save v(level) v(hold) v(qout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $stop 0 10n
wrdata model_th.dat v(level) v(hold) v(qout)
.endc
.end
