Preamp: uncascoded input sink left current on ifast
===================================================

An uncascoded input sink ran 4% above the cascoded reference that the bank
sinks copy, which left 5 uA of DC on the ifast pin and moved X by about 0.2 V.

Fix: the input sink is cascoded again; it still stays saturated at the 0.28 V
dip of 100 p.e.
