* roc_channel: one readout channel on the chip's shared bias

.subckt roc_channel vdd vss in g0 g1 g2 g3 vth hold trig qout vn vbl_f vbl_s
Xtaps vdd vss vn ib_pre ib_fs ib_cmp ib_ss ib_th taps
Xpre vdd vss in g0 g1 g2 g3 ifast islow ib_pre preamp
Xfast vdd vss ifast fsout vbl_f ib_fs fshaper
* fsout pulses down: trig rises while fsout is below vth
Xcmp vdd vss vth fsout trig ib_cmp comp
Xslow vdd vss islow ssout vbl_s ib_ss sshaper
Xth vdd vss ssout hold qout ib_th th
.ends roc_channel
