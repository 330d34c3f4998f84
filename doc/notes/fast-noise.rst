Fast path: noise 0.78 mV rms in the first cut
=============================================

The first fast shaper gave 0.78 mV rms at fsout against a share of about 0.5 mV.
Two causes. The vbl source resistance (0.25 mV) and the bias line reached X
through the standing-current source, whose gate filter had its pole at 1.9 MHz,
inside the shaping band. And the kit's NMOS thermal noise is about three times
4kT(2/3)/gm in power, so the OTA's own noise was higher than hand estimates.

Fix: 90 kHz RC filters on vbl and on the standing source's gate inside the block,
the OTA loop held near 65 MHz with a 0.2 pF output capacitor, and tau2 cut to
4.6 ns to keep the peaking time. Result 0.50 mV rms (.noise, 1 kHz to 5 GHz, tt).
