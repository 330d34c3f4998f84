Bench: trapezoidal ringing in the bank currents
===============================================

gain_ratio integrates the bank currents through ammeters in series with the
shapers' input capacitors. With ngspice's trapezoidal rule the ammeter current
rang from step to step (plus and minus 7 uA, 20 ns steps) for a microsecond
after some code loads, and the pre-pulse current subtracted from the charge
was wrong: codes 2, 4, 6, 8 and 12 read up to 7.6% off on a nominal circuit.

Fix: the deck uses Gear integration. The nominal errors are now a smooth
function of the code, at most 1.5% (gain_ratio, tt, schematic).
