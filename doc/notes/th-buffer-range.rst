Track-and-hold buffer: input pair lost below 0.25 V
===================================================

With a standard NMOS mirror under the PMOS input pair, the pair left saturation
near 0.2 V and the buffer was 28 mV off at tt.

Fix: a low-Vt NMOS mirror and second stage, so the window reaches down to 0.25 V.

The crossing run at ff, 85 C, 1.62 V (benches/crossings.toml, ff_hot_lowv and
ff_hot_lowv_rclow) found the bottom again: the low-Vt PMOS pair needs only
0.33 V of Vsg there, so with the input at 0.25 V the tail sat at 0.58 V, 0.11 V
over the mirror diode, and the pair left saturation. The buffer was 12 mV off
(loop gain 41 dB) and stab_buf failed its operating-point check. A mirror of
twice the width took it only to 6 mV.

Fix: the pair's well on vdd instead of on the tail. The body effect raises the
pair's threshold where the input is low and Vsb is large, and hardly at the
top of the window. Over the eleven corners of the locked and crossing sets the
buffer is within 1.6 mV at 0.25 and 0.9 V, with at least 60 dB of loop gain
and 62 deg of margin (signoff sim benches/crossings.toml stab_buf).
