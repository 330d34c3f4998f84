Standard PMOS too high in threshold for 1.62 V
==============================================

The first sizing of the fast OTA and the bias used sky130_fd_pr__pfet_01v8 for diodes
and cascodes. At 1 uA per square it needs a source-gate voltage of 1.17 V at tt and
1.25 V at ss and -20 C, so a PMOS diode over an NMOS device does not fit in 1.62 V.

Fix: pfet_01v8_lvt (0.64 V at tt, 0.80 V at ss_cold for the same density) for every
diode, cascode and load. The standard PMOS stays only where a gate-biased current
source has headroom, because its lower mismatch coefficient helps offset.
