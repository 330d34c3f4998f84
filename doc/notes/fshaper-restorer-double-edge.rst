Fast shaper: two trigger edges at code 15 with low passives
===========================================================

With the baseline restorer in the fast shaper, the chain at the crossing
corners with low resistors and capacitors at the slow process counts extra
trigger edges (signoff run signoff/crossings.toml, drawn core):

================  =====================================================
corner            chain
================  =====================================================
ss_cold_rclow     two trigger edges for 10, 40, 70 and 100 p.e. at code
                  15 (extra = 4); the 0.33 p.e. pulse 200 ns after
                  100 p.e. at code 15 gives none (recovered = 0)
ss_hot_rclow      two trigger edges for 100 p.e. at code 15 (extra = 1)
other five        one edge a pulse, recovered = 1
================  =====================================================

At the four locked corners every pulse gives one edge and 0.33 p.e. fires
200 ns after 100 p.e. at both codes. Before the restorer these corners gave
one edge a pulse. The restorer's outputs sink and source eight times its
excess current, and its note gives the lowest fsout after 100 p.e. at code 15
as 13 mV or more inside the threshold at the locked corners; with low
passives the shaper's time constants are shorter, so a second crossing after
the pulse is the likely cause. The waveforms of fsout, X and m at
ss_cold_rclow were not read, and no fix was tried. The rows stay listed in
signoff/pending (main_crossings, fast_recovery_crossings).
