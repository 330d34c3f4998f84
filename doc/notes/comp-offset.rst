Comparator: offset against speed
================================

A low-Vt PMOS mirror load needed 40 um2 or more for 1.2 mV offset and was then
too slow. Speeding it up with a resistive clamp left an unmatched gain stage and
-8.8 mV of systematic offset.

Fix: poly-resistor loads (gain 7.5) and a second differential stage before the
single-ended conversion: -0.2 mV systematic, 1.13 mV sigma over 30 mismatch
samples, 4.1 ns delay at 20 mV overdrive (block benches at tt).
