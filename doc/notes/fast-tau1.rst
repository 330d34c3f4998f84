Fast shaper: tau1 sized on R_X alone
====================================

The X node's time constant was first set as R_X C_X. R_in, through C_c into the
OTA's virtual ground, sits in parallel with R_X at signal frequencies, so tau1
came out at 2.1 ns and A_1pe at 72 mV instead of 120 mV.

Fix: tau1 = (R_X || R_in) C_X. The undershoot after a pulse drains through
R_in + R_X (about 300 ns), not through R_in C_c.
