Fast shaper: peaking time over 15 ns at slow and hot corners
============================================================

The first cut had R_f = 36.9 kOhm with C_f = 0.126 pF (tau2 4.6 ns). Its
peaking time at 1 p.e. and code 15 was 12.3 ns at tt, but 15.27 ns at ss_hot
(all four corners, signoff run signoff/channel.toml) and 15.57 ns at ff, 85 C,
1.62 V with high passives (crossing run, benches/crossings.toml). The time
constants add: the preamp's gate-line delay (about 3 ns), tau1 at X (about
5 ns, most of it the ifast pin), tau2 and the OTA's loop (about 2.5 ns), and
high passives stretch the two RC terms by the same factor.

Fix: C_f = 0.077 pF (tau2 2.8 ns): one capacitor, with no change to the bias
or the X node. Peaking time 11.2 ns at tt, 13.8 ns at ss_hot and 14.1 ns at
ff_hot_lowv. The OTA loop gives up some margin: pm_fast 67.8 deg at tt (72.9
before) and 63.7 deg at worst (ff_cold); the amplitude of 1 p.e. at
code 0 rises from 116 to 138 mV and the fast noise in p.e. falls (0.0130 p.e.
at tt): the signal grows by 19% and the noise by 12% (1.60 to 1.80 mV rms). The
threshold of thr_spread follows: 0.17 of 138 mV, 23.5 mV under vbl.
(signoff sim benches/crossings.toml fast_tp stab_fast fast_noise, seven
corners.)
