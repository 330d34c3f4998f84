Track-and-hold: switch nearly off at 1.62 V
===========================================

With a standard NMOS of W = 1 and a small low-Vt PMOS, the transmission gate
exceeded 5 kOhm between 0.7 and 0.9 V at ss_cold. Held values were 25 mV off and
the held linearity was 3.7% of full scale.

Fix: low-Vt NMOS W = 4 and PMOS W = 12, at most 1.8 kOhm over the window. Held
linearity is now 0.07% of full scale. The larger switch then cut the slow loop's
phase margin from 77 to 50 degrees, because its resistance no longer isolates the
2 pF from ssout; the larger Miller capacitor and nulling resistor brought it back
to 76.5 degrees. The stability bench now closes the loop on the real th input.
