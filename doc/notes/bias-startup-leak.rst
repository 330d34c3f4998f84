Bias: the start-up branch stayed on at fast and cold corners
============================================================

The start-up node st is pulled up by a weak PMOS and pulled down, once the
core runs, by an NMOS on vn. With that NMOS at W/L = 2/1, the pull-up won at
ff, -20 C and 1.98 V: st sat at 1.05 V (low passives) and 1.34 V (high
passives), so the kick transistor stayed weakly on between vp and vn. With
high passives it lifted the core current from 8.61 to 9.48 uA, and the
startup bench's ratio against the forced start fell to 0.908 (at least 0.95).
The locked ff_cold corner has low passives, where the leak happened not to
move the current, so it was first seen in the crossing run at ff_cold_rchigh
(benches/crossings.toml).

Fix: the pull-down NMOS at W/L = 8/1. st now sits under 21 mV 60 us after a
1 us supply ramp at all eleven
corners of the locked and crossing sets, and the startup ratio is 1.000 at
each (signoff sim benches/crossings.toml startup, every corner).
