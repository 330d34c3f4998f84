Slow shaper: late and compressed peak
=====================================

The first slow OTA (1 pF Miller capacitor, 10 uA tail, W = 13 L = 2 output NMOS)
crossed over at 5 MHz. The peak came 50 ns late and 8% low, and it compressed by
0.6% of full scale near 0.27 V, where the output NMOS neared triode.

Fix: a W = 20 L = 1 output NMOS, a 0.25 pF Miller capacitor with a 10.8 kOhm
nulling resistor, and the passive poles set at 71 ns so that the peak lands at
160 ns.
