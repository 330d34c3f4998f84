roc_channel: PMT readout channel with auto-trigger
==================================================

roc_channel is one readout channel for a multi-anode photomultiplier, in
SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It fires a trigger on a third
of a photoelectron (53 fC, with 1 p.e. = 160 fC) and holds a measure of the
charge that stays linear to 100 p.e. It is a port of the OPERA ROC channel
("The OPERA ROC: a front-end Read Out Chip for the OPERA Scintillator
Tracker", section 2) from 0.8 um BiCMOS at 5 V to MOS at 1.8 V. A chip
places one bias and as many channels as it has anodes, each with its own
chctl for the gain code and the hit latch.

Every figure below names the bench that made it. Unless it says otherwise,
it comes from the CI run of `make check` on a clean clone whose wall time the
README gives, with the drawn core (preamp, fshaper, comp) simulated from its
extraction (capacitance only) and the other blocks from their schematics.

How it works
------------

The anode current enters a regulated common-gate NMOS input, whose drain
current a PMOS mirror copies into two output banks. Each bank is a fixed unit
branch plus branches of 1, 1/2, 1/4 and 1/8 of it, switched by the gain pins,
so the gain runs from 1 to 2.875 in steps of 1/8. A branch that is off is
steered to vss rather than cut, so the mirror's gate line and the supply
current do not change with the code. We use the gain to equalise the anodes
of one PMT, whose gains spread by a factor of up to 3.

The fast bank (ifast) drives node X of the fast shaper. X integrates the
current on R_X and C_X, C_c couples it through R_in into a folded-cascode OTA
with R_f and C_f in its feedback, and the whole is a unipolar CR-RC with
tau = 5 ns that pulses down from its rest level near vbl_f. A replica-biased
PMOS clamp on X limits the overload. The charge that an overload still leaves
on C_c would hold fsout about 15 mV high for hundreds of nanoseconds, so a
baseline restorer returns it: while fsout sits more than about 7 mV above
vbl_f, it sinks a current from X and pushes the same current into the OTA's
input node, and the charge circulates around C_c alone. The comparator (a
differential pair, a second gain stage and an inverter) raises trig while
fsout is below vth.

The slow bank (islow) charges C_Y (25.9 pF) on node Y of the slow shaper, a
multiple-feedback CR-RC2 around a two-stage Miller OTA with tau = 80 ns. Its
output ssout peaks about 170 ns after the charge at tt (130 ns at ff_cold,
220 ns at ss_hot). The track-and-hold samples ssout on 2 pF through a
transmission gate with half-size dummies, and a unity-gain OTA buffer drives
qout into 5 pF. hold high holds.

The bias is one a chip: a constant-gm core with its start-up branch and two
filtered baseline references, vbl_f for the fast path (through an 80 uA
follower) and vbl_s for the slow path. Each channel draws its five 10 uA
block currents from the shared gate line vn through its own sinks (taps), so
a channel's bias mismatch is its own. After power-up each channel shorts its
own reference filters until a timer inside it runs out (see Power-up).

.. code-block:: text

     bias (one a chip) --- vn, vbl_f, vbl_s ---> every channel
                    |
     roc_channel    v  taps: 10 uA a block
     in ---> preamp --ifast--> fshaper --fsout--> comp ---> trig ---> chctl: hit
     g0..g3 ->|     --islow--> sshaper --ssout--> th -----> qout
     (chctl)                                      ^ hold

Pins
----

.. list-table:: roc_channel
   :header-rows: 1
   :widths: 12 10 60

   * - pin
     - kind
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V; one vss for the substrate and every block
   * - in
     - analog input
     - PMT anode; rests near 0.5 V and dips by at most 0.3 V at 100 p.e.
   * - g0, g1, g2, g3
     - logic input
     - gain code, g3 the most significant; driven by chctl's g[3:0]
   * - vth
     - analog input
     - threshold, set below vbl_f, through the channel's own 10 kOhm (see
       Threshold)
   * - hold
     - logic input
     - high holds ssout on the hold capacitor
   * - trig
     - logic output
     - high while fsout is below vth
   * - qout
     - analog output
     - held slow level, falls with charge; drives 5 pF
   * - vn, vbl_f, vbl_s
     - bias
     - from the chip's bias: gate line of the sinks, fast and slow baselines

.. list-table:: chctl (rtl/chctl.sv, sky130hd cells)
   :header-rows: 1
   :widths: 12 10 60

   * - pin
     - direction
     - function
   * - rst_n
     - input
     - asynchronous reset, active low: register, code, blanking and hit to 0
   * - gain_d, gain_clk
     - input
     - serial code, g3 first, shifted on rising gain_clk edges
   * - gain_load
     - input
     - a gain_clk edge with gain_load high copies the register onto g
   * - gain_q
     - output
     - last register stage, to the next channel's gain_d
   * - g[3:0]
     - output
     - the channel's gain pins
   * - trig
     - input
     - the channel's trig; a rising edge sets hit outside blanking
   * - hit_clr
     - input
     - clears hit
   * - hit
     - output
     - hit latch

Gain codes
----------

The nominal gain of code n (g3 g2 g1 g0 read as a binary number) is
1 + n/8 times that of code 0.

.. list-table::
   :header-rows: 1

   * - code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - gain
     - 1
     - 1.125
     - 1.25
     - 1.375
     - 1.5
     - 1.625
     - 1.75
     - 1.875
     - 2
     - 2.125
     - 2.25
     - 2.375
     - 2.5
     - 2.625
     - 2.75
     - 2.875

Operation
---------

Loading a code. Shift four bits into gain_d on rising gain_clk edges, g3
first, then give one more edge with gain_load high: g changes on that edge.
For a chain of channels, gain_q feeds the next channel's gain_d, and the codes
are shifted in last channel first. The flow closes timing with a 20 ns
gain_clk period (flow bench), and inputs may change from 0.5 to 5 ns after the
edge. A code change kicks the fast shaper hard enough to raise trig, so chctl
blanks hit for 8 gain_clk edges after the load, and gain_clk must keep running
until then. In the chain bench the kick raises trig during the loads of codes
1 and 15, and hit stays clear at every corner (load_hits = 0, with chctl as
the kit's cells at transistor level). After a load that turns several branches
on, the kick can hold trig high for several hundred nanoseconds after the
blanking ends, and a charge in that time is missed, because the channel can't
fire until trig falls. Load codes before taking data; the chain bench leaves
1.5 us after each load.

Threshold. The chip's one threshold DAC takes vbl_f as its reference, so vth
is given as an offset below vbl_f. Each channel takes vth through its own
10 kOhm from one stiff source, as in the benches. Each comparator edge kicks
its own vth by a few millivolts, so channels must not share one resistive
threshold line. 0.17 p.e. at code 0 is 0.17 x A_1pe below vbl_f, where A_1pe
is the fast amplitude of 1 p.e. at code 0: 116.2 mV at tt (fast_tp), so the
offset is about 20 mV. Thresholds are in p.e. at the comparator input at code
0, so at code 15 the same vth is 0.17/2.875 p.e. of input charge. The
channel-to-channel spread of the threshold is 0.017 p.e. rms for channel a's
whole threshold, and 0.016 p.e. for the channel-to-channel part (thr_spread,
30 mismatch samples of two channels on one bias, extracted core).

Hold. Raise hold at the slow peak, about 170 ns after the charge at tt. The
chain bench finds the peak at each corner from a 10 p.e. pulse and holds
there; the peak moves from 130 ns (ff_cold) to 220 ns (ss_hot), and the
held value is read 0.8 us after the hold rises. The buffer follows its input
down to 0.25 V, and 100 p.e. at code 15 keeps at least 66 mV above that
(ff_cold, chain).

Performance
-----------

The table gives every row of the specification and the project's own rows,
with the figure at each locked corner: tt (1.8 V, 27 C), ss_cold (1.62 V,
-20 C, high passives), ss_hot (1.62 V, 85 C, high passives) and ff_cold
(1.98 V, -20 C, low passives). Rows with mismatch run 30 fixed seeds at tt.

.. include:: results.rst

Every miss is listed in signoff/pending with its best figure and its
attempts. The three misses at the locked corners come back to the
preamplifier's enabled branches and their output admittance against X and Y:
the gain-code ratios (gain_ratio, gain_ratio_corners) and the fast amplitude
at code 15 (fast_amplitude_ratio). At the crossing corners with low passives
at the slow process, the baseline restorer overshoots after an overload and
gives a second trigger edge at code 15
(doc/notes/fshaper-restorer-double-edge.rst).

.. figure:: fig/fast_pulses.png

   Fast shaper output for 1 p.e. at codes 0 and 15 (fast_tp, tt, extracted core).

.. figure:: fig/threshold_curve.png

   Fraction of channels that fire against the input charge at code 0, from
   the thresholds of 30 mismatch samples (thr_spread, tt, extracted core),
   broadened by the rms noise from fast_noise. ngspice's devices are silent
   in a transient, so the noise-broadened curve is an estimate from .noise.

.. figure:: fig/gain_ratios.png

   Error of each gain code's ratio to code 0 (gain_ratio, tt, extracted
   preamp): lines without mismatch, bands over 30 mismatch samples.

.. figure:: fig/slow_linearity.png

   Slow channel at code 15, 1 to 100 p.e.: the held value's deviation from its
   best-fit line at each corner (model), and the slow shaper's swing of the
   transistors and of the model at tt (model bench).

Power-up and crosstalk
----------------------

The bias serves every channel, so the power-up and startup benches load it
with 32 channels: one full channel that is measured and 31 copies of what
hangs on vn, vbl_f and vbl_s (taps, fast shaper and slow shaper, with the
other blocks' bias diodes). The bias starts at every corner after ramps of
1 us and 1 ms (startup, i_ratio = 1.000).

After a 1 us supply ramp the channel is ready, with 0.33 p.e. firing and
the threshold within 1 mV of its final value, 4.0 us after the start of the
ramp at tt and 8.0 us at ss_cold (powerup, 32 channels on the bias):

=======  ==========  ========  =========  ========
corner   trig works  vth       baseline   ready
=======  ==========  ========  =========  ========
tt       3.5 us      4.0 us    4.0 us     4.0 us
ss_cold  4.5 us      5.1 us    8.0 us     8.0 us
ss_hot   4.5 us      5.0 us    5.3 us     5.3 us
ff_cold  3.5 us      3.3 us    3.4 us     3.5 us
=======  ==========  ========  =========  ========

These times are for a first power-up, with the timer's 0.8 pF discharged.
The timer has no reset, so after a short supply interruption the bypass does
not act, the filters settle through their 500 kOhm, and the channel is not
ready within 10 us.

Three parts make it short. The bias core runs at 20 uA a branch, so vn
settles in 2 to 3 us under the 32 channels' tap gates. vbl_f comes from its
own copy of the baseline stack through an 80 uA follower, which charges the
channels' 109 pF of reference filters in under 2 us. Each fast shaper shorts
its two 500 kOhm filters (vblf and gx) until its own timer, a 0.1 uA copy of
its bias into 0.8 pF, runs out, and the switches turn off over microseconds
so that the release leaves no step. A system should still keep hit_clr
asserted for 10 us after power-up. The threshold is judged between pulses,
because each comparator edge kicks the bench's threshold source (10 kOhm) by
a few millivolts for about 30 ns.

.. figure:: fig/powerup.png

   fsout, vth and trig after a 1 us supply ramp at tt and ss_cold (powerup).

With 100 p.e. at code 15 in one channel, a second channel on the same bias
stays silent at every corner, and its fsout falls 1.1 to 2.8 mV toward its
threshold (crosstalk, b_toward_mv). The path is the supply: the hit draws an
11.6 mA peak through the bench's 0.5 Ohm, and the other channel's preamp
passes the dip to fsout, mostly through its regulation amplifier's load
gates. vn, vbl_f and vbl_s carry almost none of it. Scaled linearly to 31 hit
channels the fall is 33 to 88 mV, more than the 20 mV between rest and
threshold, so on a 32-channel chip a burst of large hits can fire quiet
channels unless the supply's shared impedance is well under 0.5 Ohm. This is
open (signoff/pending, crosstalk_31_aggressors; doc/notes/crosstalk-path.rst).

Model
-----

model/roc_channel.va is a continuous-time Verilog-A model with no events,
compiled by OpenVAF (`make model`) and loaded into ngspice as OSDI. Its ports
are those of roc_channel without the bias pins, plus fsout and ssout. It is
written as its equations: each bank's current gain for the code and its
compression as Y rises, the fast shaper's two equal poles, the slow
shaper's Y pole and two equal poles with their output floors, trig as a
smooth function of fsout against vth, and the track-and-hold's pedestal
against level and its buffer floor.

The model bench fits it at the corner it is given, from block simulations of
the same netlists (preamp with its real fshaper and sshaper at 1, 3, 20, 30
and 100 p.e., the slow shaper alone, the track-and-hold alone). It then runs
25 charges from 1 to 100 p.e. at code 15 and prints the linearity, and it
compares its slow-shaper peak with the transistors' at 10 p.e. and at
50 p.e., neither of which is a fitting point. A system simulation of
32 channels instantiates the module 32 times with the parameters of its
corner. The fast path is fitted roughly (no pure delay and no undershoot):
use the transistors for timing.

Layout
------

.. figure:: core.png

   The drawn core (layout/core.py, `make layout`): preamp, fshaper and comp.

The preamp's mirror cells, diode and replicas are identical units in one
well, each branch common-centroid in two dimensions with the diode
interleaved, inside a dummy ring whose gates are off the gate line, and the
gate line is strapped in metal. The sinks form their own common-centroid
array. The OTA and comparator pairs are cross-quads, and R_X, R_in, R_f and
the comparator loads are units of one poly resistor with dummies. Each block
has its own configuration (signoff/preamp.toml, fshaper.toml, comp.toml) with
DRC in KLayout and Magic, LVS in netgen and one row on the extracted block.
Every diffusion and tap lies under nsdm or psdm, which `make layout` checks
with layout/implants.py, since the DRC decks that the sign-off command runs do
not report it.

What changed from the OPERA ROC channel
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - OPERA ROC (0.8 um BiCMOS, 5 V)
     - here (SKY130, 1.8 V)
     - why
   * - super common base input: common-base conveyor Q2 with a common-emitter
       feedback amplifier Q1 (section 2.1)
     - regulated common-gate NMOS input with a low-Vt common-source
       regulation amplifier and a lead-lag network
     - no bipolar device in the flow; the MOS loop gives the same low input
       impedance within 0.3 V of input swing at 1.62 V
   * - NPN input pairs in the slow shaper's amplifier and the comparator, for
       low offset (sections 2.2.1 and 2.3)
     - NMOS and PMOS pairs in moderate or weak inversion, sized for offset
       (24 um2 in the comparator), drawn as cross-quads
     - a MOS pair has more offset than an NPN pair; area and common-centroid
       layout buy it back, and the threshold is shared by every channel
   * - common-collector and Widlar buffers after the track-and-hold
       (section 2.2.2)
     - unity-gain two-stage OTA buffer with a 0.25 to 0.9 V input range
     - at 1.8 V a follower's Vbe-like drop costs a third of the swing; a
       closed-loop buffer keeps the held level without one
   * - mirror branches of 2 to 1/16, gains 0 to 3.94 (6 bits)
     - fixed unit plus 1, 1/2, 1/4, 1/8 (4 bits), gains 1 to 2.875
     - the specification's range; units of identical cells for matching
   * - fast shaper: 3 pF coupling into a 0.1 pF charge amplifier, 10 ns
       peaking (section 2.3)
     - X node (R_X, C_X) and C_c with R_in into an active RC, two 5 ns poles
     - the mirror's own delay adds to the shaping, and two 5 ns poles keep
       the peak under 15 ns at the slow corner
   * - slow path: RC integrator (30 kOhm, 10 pF), then a Sallen-Key CR-RC2,
       peak near 160 ns (section 2.2.1)
     - C_Y with R_Y, then a multiple-feedback CR-RC2 around a Miller OTA, peak
       near 170 ns at tt
     - the multiple-feedback stage holds the OTA's inputs at vbl_s, which a
       1.62 V supply needs; a follower's input would swing with the signal

Open items
----------

signoff/pending lists every row still missed, with its best figure and its
attempts: the gain-code ratios and the fast amplitude ratio at code 15 (the
preamplifier's output admittance against X), the crossing corners' misses,
and the crosstalk of 31 hit channels through the supply. The specification's
32-channel chip (mask register and multiplexed readout) is a later design;
the model and chctl's gain_q chain are meant for it.
