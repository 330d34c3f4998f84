* pmt: anode current of a photomultiplier, a Gaussian of 3 ns FWHM

* One instance is one pulse of charge q at time t0, pulled out of node a. The
* source is behavioural, so a comb of PWL corners around t0 forces the time
* steps that resolve it. The comb goes on in 1 ns steps to 30 ns after t0, so
* that the fast shaper's peak is sampled finely enough for its parabola fit.
.subckt pmt_pulse a vss q=160f t0=100n
.param s=1.274n
Bpulse a vss I = {q/(s*2.50663)}*exp(-0.5*((time-{t0})/{s})^2)
Vcomb comb 0 pwl(0 0 {t0-6*s} 0 {t0-4*s} 0 {t0-3*s} 0 {t0-2.5*s} 0 {t0-2*s} 0 {t0-1.5*s} 0
+ {t0-1*s} 0 {t0-0.5*s} 0 {t0} 0 {t0+0.5*s} 0 {t0+1*s} 0 {t0+1.5*s} 0 {t0+2*s} 0
+ {t0+2.5*s} 0 {t0+3*s} 0 {t0+4*s} 0 {t0+6*s} 0
+ {t0+8n} 0 {t0+9n} 0 {t0+10n} 0 {t0+11n} 0 {t0+12n} 0 {t0+13n} 0 {t0+14n} 0 {t0+15n} 0 {t0+16n} 0 {t0+17n} 0 {t0+18n} 0 {t0+19n} 0
+ {t0+20n} 0 {t0+21n} 0 {t0+22n} 0 {t0+23n} 0 {t0+24n} 0 {t0+25n} 0 {t0+26n} 0 {t0+27n} 0 {t0+28n} 0 {t0+29n} 0 {t0+30n} 0)
Rcomb comb 0 1
.ends pmt_pulse

* the anode's capacitance, once per input
.subckt pmt_anode a vss
Canode a vss 5p
.ends pmt_anode


* One pulse of charge v(scale) x q, so a bench can change the charge with
* alter on a DC source, without re-reading the circuit. Its comb stops at
* t0 + 6 s: the threshold search reads no peak, and the longer comb doubled
* its number of runs.
.subckt pmt_scaled a vss scale q=160f t0=100n
.param s=1.274n
Bpulse a vss I = v(scale)*{q/(s*2.50663)}*exp(-0.5*((time-{t0})/{s})^2)
Vcomb comb 0 pwl(0 0 {t0-6*s} 0 {t0-4*s} 0 {t0-3*s} 0 {t0-2.5*s} 0 {t0-2*s} 0 {t0-1.5*s} 0
+ {t0-1*s} 0 {t0-0.5*s} 0 {t0} 0 {t0+0.5*s} 0 {t0+1*s} 0 {t0+1.5*s} 0 {t0+2*s} 0
+ {t0+2.5*s} 0 {t0+3*s} 0 {t0+4*s} 0 {t0+6*s} 0)
Rcomb comb 0 1
.ends pmt_scaled
