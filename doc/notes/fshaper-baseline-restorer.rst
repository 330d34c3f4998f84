Fast shaper: baseline restorer
==============================

After 100 p.e. the clamped overload leaves about 0.2 pC on C_c, which drains
through R_X and R_in in 300 ns and holds fsout 14 to 17 mV above its baseline
200 ns later, so 0.33 p.e. is lost. The restorer (fs_restorer in
ip/fshaper.spice) empties C_c instead. While fsout sits more than about 7 mV
above vblf, the side opposite to the signal, it sinks a current from X and
sources the same current into m. That current flows around C_c alone, so it
moves the charge without passing R_in and R_f, and a pulse that comes
afterwards rides on a restored baseline.

A restorer that only pushes current into m or into the virtual ground holds
fsout down while it conducts, but a negative pulse turns it off and the tail
of C_c shows again under the pulse. A hold of m is no better, because m moves
only about 8 mV during the tail while 1 p.e. at code 15 moves it by 300 mV.

Circuit
-------

An NMOS pair of unit devices (1 x 0.5 um) compares fsout with vblf, seven
units on fsout against eight on vblf. The sense current, doubled by a PMOS
mirror, is set against the whole tail current sunk from node r, and only the
excess flows in the output diode (0.5 x 0.5 um). The output diode drives an
NMOS that sinks eight times the excess from X, and an equal NMOS whose current
a regular-Vt PMOS mirror pushes into m. At rest r sits near vss and every
output is cut off. The bias is a 2 uA copy of the standing source on gx.

With the restorer in place the overload clamp on X is 40 um wide instead of
80 um. The narrower clamp lets a little more charge onto C_c, which the
restorer returns, and it gives back 0.06 ns of peaking time at ss_hot.

==========================  ==========  ==========
figure (restorer alone,     tt          worst
outputs four times)
==========================  ==========  ==========
onset, 100 nA into m        7.5 mV      8.7 mV (ss_hot)
slope past 1 uA             0.15 mS     0.14 mS (ff_cold)
largest current             11.8 uA     11.2 uA (ff_cold)
current into m at rest      0.08 nA     0.8 nA (ss_hot)
supply current              10.8 uA
==========================  ==========  ==========

These figures come from a DC sweep of the restorer alone with outputs of four
times the excess. The outputs of eight times double the slope and the largest
current. The onset spreads with a sigma of 4.3 mV over 30 mismatch seeds at tt,
mostly from the pair, since larger mirrors did not lower it. Where a channel's
onset falls below its own baseline, the restorer holds fsout at vblf plus the
onset, a few mV low.

Layout
------

The restorer is drawn in the fshaper cell of layout/core.py. Its outputs sit
at the left of the clamp row, under the ends of R_X and R_in, so that X and m
gain only short stubs. The pair sits in the second input-pair row with its
sense units first, under C_f's fsout pin, so that one gate bar and a short
stub load fsout. Its PMOS mirror ends the folding row and its bias strip ends
the sink row. The drains of the diode-connected devices leave on the gate side
of their strips (the below option of strip()), so that those nets stay in one
channel and need no spine. fsout reaches its spine from the lower half of a
channel only, where a jumper joins both halves (the local option of
assemble()); otherwise every half-track of fsout ran back to the spine.

The first placement (pair interleaved in pairs, in the first input-pair row)
added 15 fF to fsout and cost 0.35 ns of peaking time on the block bench at
ss_hot. The restorer's devices alone cost 0.14 ns there, almost all of it the
pair's gate load on fsout. The block's DRC is clean in both decks and LVS
matches (signoff/fshaper.toml).

Results
-------

All figures are on the extracted core (preamp, fast shaper with the restorer,
comparator).

Chain bench, 0.33 p.e. 200 ns after 100 p.e. The margin past the threshold is
read from the bench's fsout waveform, beside the 0.33 p.e. pulse of the same
run at rest:

=========  =========  =========================  =========================
corner     recovered  code 0, after 100 p.e.     code 0, at rest
=========  =========  =========================  =========================
tt         1          21.7 mV past vth           19.1 mV past vth
ss_cold    1          16.7 mV                    17.2 mV
ss_hot     1          14.6 mV                    17.6 mV
ff_cold    1          21.5 mV                    20.7 mV
=========  =========  =========================  =========================

The chain counts no missed, extra or false trigger at any of the four corners.

Peaking time and amplitude of 1 p.e.:

=====================================  ===================  ===================
figure                                 tt                   ss_hot
=====================================  ===================  ===================
fshaper_tp tp_ns, without / with       8.10 / 8.24          9.80 / 9.95
fshaper_tp amp_mv, without / with      122.9 / 122.8        114.9 / 115.0
fast_tp tp_ns (code 15)                12.03                14.93
fast_tp tp0_ns (code 0)                11.69                14.35
fast_tp amplitude0_mv                  116.0                105.5
fast_tp undershoot_pct                 5.72                 6.03
=====================================  ===================  ===================

The trigger bench fires and stays quiet at both levels at tt.

In the chain bench at tt and ss_hot the slow gain of code 1 reads that of
code 0 (code1_err_pct 11.0 and 11.1). The load of code 1 kicks fsout 76 mV
down, so trig rises at 17.190 us and falls at 17.199 us, 1 ns before the
gain_clk edge that ends chctl's load at 17.200 us. The outcome of that race
does not follow the fast shaper: the same tt deck stopped at 21 us instead of
38 us loaded code 1 (g0 high from 17.185 us), and a scratch run with the clamp
at 80 um loaded it at tt but left hit clear after 10 p.e. at code 15, with trig
edges within 1 ns of this run's. The race lies between trig and chctl's load
and blanking, as at ff_cold (doc/notes/chctl-ff-cold-hits.rst). With the
power-up bypass added to the fast shaper and the follower on vbl_f
(doc/notes/bias-powerup-load.rst), the chain recovered at all four corners and
loaded code 1 at tt, ss_cold and ss_hot (code1_err_pct 0.122, 0.121 and 0.13),
fshaper_tp read 8.25 and 9.96 ns at tt and ss_hot, and fast_tp 14.94 ns at
ss_hot.

thr_spread reads a sigma of 0.0218 p.e. over 30 samples at tt with the
restorer drawn and the power-up parts in place, against 0.0186 p.e. in an
earlier run without the restorer. Not run with the
restorer drawn: fast_noise, stab_fast and the crossings configuration. benches/stab_fast.sp rebuilds the network around the
OTA without the restorer, which is off at the operating point and adds only
its gate and drain capacitance there.

Attempts
--------

The first three were run in the chain at tt.

1. Low-Vt output mirrors, with the output node held at vdd when off: offset
   6.3 mV at 190 ns and recovered, but the mirror into m leaked 7 nA at rest,
   which moved fsout 0.3 mV at tt and grows with temperature.
2. Output diode referenced to vss and a regular-Vt mirror into m (4 pA at
   rest): recovered at all four corners with 9 to 11 mV left at 190 ns, but a
   6 um2 sense gate on fsout and an 8 um PMOS on m cost 0.23 ns of peaking
   time at ss_hot and 1.3% of A_1pe. Its onset was 30 mV, not 10 mV: a 3 um
   and a 4 um finger fall in different model bins, so the width ratio did not
   set the offset. The final pair uses equal units.
3. Unit devices as above. A larger pair (12 um2 on fsout) behind a 200 kOhm
   resistor recovered 40 ns late from the overload, and with 50 kOhm it cost
   0.23 ns of peaking time at tt, so the small pair sits on fsout directly.
4. Drawn, outputs four times the excess, clamp at 80 um: recovered at tt, but
   at ss_cold fsout was still 16.6 mV high 10 ns before the 0.33 p.e. pulse,
   which went only 0.2 mV past the threshold. fast_tp read 14.99 ns at ss_hot.
   Outputs of eight times the excess took the margin at ss_cold to 10 mV in a
   scratch chain run, and the clamp at 40 um brought fast_tp to 14.93 ns.
