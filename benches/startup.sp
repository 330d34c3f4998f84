startup: bias after supply ramps of 1 us and 1 ms against a forced start

* 1 us ramp
Vfast sfast 0 pwl(0 0 1u {vdd})
Rfast sfast vfast 0.5
Xfast vfast 0 vn_f vblf_f vbls_f bias
Xtapsf vfast 0 vn_f pre_f fs_f cmp_f ss_f th_f taps
Vmf vfast lpre_f 0
XLf pre_f pre_f lpre_f lpre_f sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 ms ramp
Vslow sslow 0 pwl(0 0 1m {vdd})
Rslow sslow vslow 0.5
Xslow vslow 0 vn_s vblf_s vbls_s bias
Xtapss vslow 0 vn_s pre_s fs_s cmp_s ss_s th_s taps
Vms vslow lpre_s 0
XLs pre_s pre_s lpre_s lpre_s sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* forced start: core alone, kicked by a bench current that ends at 200 ns
Vforced sforced 0 {vdd}
Rforced sforced vforced 0.5
Xforced vforced 0 vn_x vp_x vblf_x vbls_x bias_core
Xtapsx vforced 0 vn_x pre_x fs_x cmp_x ss_x th_x taps
Ikick vp_x vn_x pwl(0 0 10n 20u 200n 20u 210n 0)
Vmx vforced lpre_x 0
XLx pre_x pre_x lpre_x lpre_x sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the other sinks into the diode loads that the blocks present
XLf2 fs_f fs_f vfast vfast sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLf3 cmp_f cmp_f vfast vfast sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLf4 ss_f ss_f vfast vfast sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLf5 th_f th_f vfast vfast sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLs2 fs_s fs_s vslow vslow sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLs3 cmp_s cmp_s vslow vslow sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLs4 ss_s ss_s vslow vslow sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLs5 th_s th_s vslow vslow sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLx2 fs_x fs_x vforced vforced sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLx3 cmp_x cmp_x vforced vforced sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLx4 ss_x ss_x vforced vforced sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLx5 th_x th_x vforced vforced sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(vmf) i(vms) i(vmx) v(vblf_f) v(vbls_f) v(vblf_x) v(vbls_x)
.control
set num_threads=1
* start from an unpowered state: a tran with uic, so the operating point cannot pick a state
tran 20n 1.1m 0 2u uic
meas tran i_fast find i(vmf) at=1.09m
meas tran i_slow find i(vms) at=1.09m
meas tran i_forced find i(vmx) at=1.09m
meas tran vblf find v(vblf_x) at=1.09m
meas tran vbls find v(vbls_x) at=1.09m
if (i_forced < 1u)
  echo "error: the forced start did not start"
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
