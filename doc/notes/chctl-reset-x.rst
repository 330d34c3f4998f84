chctl: an unknown blank hidden by the hit latch's if
=====================================================

The hit register was first written as "if (!blank) hit <= 1". With the reset
of blank removed as a trial, the reset test still counted no unknown output.
An unknown blank makes the if false in simulation, so hit kept its reset 0,
where the gates would have given an unknown.

Fix: the register takes hit | ~blank, which carries an unknown blank into hit,
and the reset test pulses trig before the first gain_clk edge. The trial then
gives unknown_after_reset = 3, and the design gives 0.
