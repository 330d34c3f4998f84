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

* 1 us ramp
Vfast sfast 0 pwl(0 0 1u {vdd})
Rfast sfast vfast 0.5
Xfast vfast 0 vn_f vblf_f vbls_f bias
Vmf vfast lpre_f 0
Xload0f vfast 0 vn_f vblf_f vbls_f lpre_f channel_load
Xloadf1 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf2 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf3 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf4 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf5 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf6 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf7 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf8 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf9 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf10 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf11 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf12 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf13 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf14 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf15 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf16 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf17 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf18 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf19 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf20 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf21 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf22 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf23 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf24 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf25 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf26 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf27 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf28 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf29 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf30 vfast 0 vn_f vblf_f vbls_f vfast channel_load
Xloadf31 vfast 0 vn_f vblf_f vbls_f vfast channel_load

* 1 ms ramp
Vslow sslow 0 pwl(0 0 1m {vdd})
Rslow sslow vslow 0.5
Xslow vslow 0 vn_s vblf_s vbls_s bias
Vms vslow lpre_s 0
Xload0s vslow 0 vn_s vblf_s vbls_s lpre_s channel_load
Xloads1 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads2 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads3 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads4 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads5 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads6 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads7 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads8 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads9 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads10 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads11 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads12 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads13 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads14 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads15 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads16 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads17 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads18 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads19 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads20 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads21 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads22 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads23 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads24 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads25 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads26 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads27 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads28 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads29 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads30 vslow 0 vn_s vblf_s vbls_s vslow channel_load
Xloads31 vslow 0 vn_s vblf_s vbls_s vslow channel_load

* forced start: core alone, kicked by a bench current that ends at 200 ns
Vforced sforced 0 {vdd}
Rforced sforced vforced 0.5
Xforced vforced 0 vn_x vp_x vblf_x vbls_x bias_core
Ikick vp_x vn_x pwl(0 0 10n 20u 200n 20u 210n 0)
Vmx vforced lpre_x 0
Xload0x vforced 0 vn_x vblf_x vbls_x lpre_x channel_load
Xloadx1 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx2 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx3 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx4 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx5 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx6 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx7 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx8 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx9 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx10 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx11 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx12 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx13 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx14 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx15 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx16 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx17 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx18 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx19 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx20 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx21 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx22 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx23 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx24 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx25 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx26 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx27 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx28 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx29 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx30 vforced 0 vn_x vblf_x vbls_x vforced channel_load
Xloadx31 vforced 0 vn_x vblf_x vbls_x vforced channel_load

.options klu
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
