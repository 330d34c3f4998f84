Bias: baselines drifted with temperature
========================================

The first baselines were Vgs + I R: one NMOS diode in moderate inversion plus
the core current in a poly resistor. Near its zero-temperature-coefficient point
the diode moved only -0.3 mV/K, while I R rose with the PTAT core current by
+1.4 mV/K. vbl_f read 1.006 V at tt and 0.925 V at ss_cold (startup bench),
below the 0.95 V that the fast OTA's output window needs.

Fix: two stacked low-Vt diodes of W/L = 40 in weak inversion (about -0.9 mV/K)
with a short resistor, which gives 1.13 V within 12 mV over the four corners, and
a resistor divider for vbl_f (1.0 V) and vbl_s (0.45 V). The startup bench prints
both.
