Crossing runs
=============

The specification asks, before the corners count as closed, for each block's
shortest bench at the crossings that its ranges allow, outside CI.
``benches/crossings.toml`` adds seven corners to the four locked ones, and
``make crossings`` runs startup, stab_pre, stab_fast, stab_slow, stab_buf,
trigger, fast_tp and the whole-channel chain at each of them (``signoff sim``,
schematic netlists, logs in build/crossings):

================== ======= ====== ====== ================
corner             process supply temp   resistors and
                                         capacitors
================== ======= ====== ====== ================
ss_cold_rclow      ss      1.62 V -20 C  low
ss_hot_rclow       ss      1.62 V 85 C   low
ff_hot_lowv        ff      1.62 V 85 C   high
ff_hot_lowv_rclow  ff      1.62 V 85 C   low
ff_cold_rchigh     ff      1.98 V -20 C  high
tt_rchigh          tt      1.8 V  27 C   high
tt_rclow           tt      1.8 V  27 C   low
================== ======= ====== ====== ================

The first run found three misses, each mended in the circuit and rerun at
every corner of both sets:

- startup at ff_cold_rchigh: ratio 0.908; the start-up branch stayed on
  (doc/notes/bias-startup-leak.rst).
- stab_buf at ff_hot_lowv and ff_hot_lowv_rclow: the buffer was 12 mV off at
  the bottom of the window and the bench refused its operating point
  (doc/notes/th-buffer-range.rst).
- fast_peaking at ff_hot_lowv: 15.57 ns, and 15.27 ns at the locked ss_hot
  (doc/notes/fast-peaking.rst).

Worst figures over the seven crossing corners after the fixes (make
crossings, schematic netlists):

============================ ========== ======================
row                          limit      worst (corner)
============================ ========== ======================
trigger fires, codes 0, 15   at least 1 1 at every corner
trigger silent, codes 0, 15  0          0 at every corner
fast peaking time            15 ns      14.14 ns (ff_hot_lowv)
whole channel (chain errors) 0          0 at every corner
pm_preamp                    45 deg     59.8 deg (ff_cold_rchigh)
pm_fast                      45 deg     64.5 deg (ss_cold_rclow)
pm_slow                      45 deg     74.2 deg (ff_cold_rchigh)
pm_buffer                    45 deg     62.4 deg (ss_hot_rclow)
startup ratio                0.95       1.000 at every corner
============================ ========== ======================

The chain's worst held value lies 1.97% of full scale from its line at
ff_hot_lowv (limit 2%), 1.80% at ss_cold_rclow and 1.63% at ss_hot_rclow:
the slow path compresses at 100 p.e. where the supply is 1.62 V (listed under
slow_linearity in signoff/pending). 
Drawn core
----------

The same command was run again once the core was drawn, with preamp, fshaper
and comp extracted (capacitance only) and the other blocks on their
schematics, after the bench changes of the second review (calibration at the
working threshold, six charges a code, holds at the corner's slow peak):

============================ ========== ==================================
row                          limit      worst (corner)
============================ ========== ==================================
trigger fires, codes 0, 15   at least 1 1 at every corner
trigger silent, codes 0, 15  0          0 at every corner
fast peaking time            15 ns      14.52 ns (ff_hot_lowv)
pm_preamp                    45 deg     62.6 deg (ff_cold_rchigh)
pm_fast                      45 deg     72.1 deg (ss_cold_rclow)
pm_slow                      45 deg     74.8 deg (ff_cold_rchigh)
pm_buffer                    45 deg     64.1 deg (ss_hot_rclow)
startup ratio                0.95       1.000 at every corner
fast undershoot              10%        6.05% (ff_hot_lowv)
held full scale over floor   50 mV      113.4 mV (tt_rclow)
whole channel (chain errors) 0          3 (ff_hot_lowv)
slow gain 100 over 10 p.e.   0.98       0.800 (ff_hot_lowv)
recovery after 100 p.e.      1          0 at five corners
fast amplitude ratio error   3%         18.1% (ff_hot_lowv)
============================ ========== ==================================

The chain's errors are held values off their line: 2.75% of full scale at
ff_hot_lowv, 2.03% at ff_hot_lowv_rclow and 2.04% at ss_hot_rclow, from the
slow path's compression at 100 p.e. where the supply is 1.62 V. These four
rows failed at the crossings, so they are rows of signoff/crossings.toml,
beside the three cases of the first run, and listed in signoff/pending with
the same rows of the locked corners.
