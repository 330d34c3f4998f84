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
slow_linearity in signoff/pending). The runs are to be repeated on the
extracted core once it is drawn.
