Track-and-hold buffer: input pair lost below 0.25 V
===================================================

With a standard NMOS mirror under the PMOS input pair, the pair left saturation
near 0.2 V and the buffer was 28 mV off at tt.

Fix: a low-Vt NMOS mirror and second stage, so the window reaches down to 0.25 V.
