* preamp: regulated common-gate input, PMOS current mirror with two current-steered gain banks
*
* Mirror trade, tt, schematic. The regular pfet needs 1.06 V of Vsg at the
* quiescent density, so the mirror is lvt (10.9 mV um of Vt mismatch). I0 = 96 uA
* through a 400-square diode (32 cells) keeps the gate line near 0.44 V with
* 5 mA at ss_cold, and the cells carry 3 uA in moderate inversion. At 2.5 uA a
* cell (gm/I = 14 /V, 9.4/0.75 um, 7.0 um2) had 5.3 % current and 4.2 % gm
* sigma, and over 10 mismatch samples the code-15 ratio sigma was 0.96 % for
* ifast and 0.58 % for islow. On the drawn block the gate-line pole is 82.2 MHz
* at tt and 73.5 MHz at ss_hot (preamp_pole bench, extracted), 1 p.e. delay
* about 3 ns. The preamp draws about 0.77 mW at every code at tt. By area
* scaling, cells of L = 0.85 um would lower the sigma by 12 % and the pole by
* 20 %.

.param pre_cell_w=9.4 pre_cell_l=0.75
.param pre_fcas_w=6 pre_fcas_l=1
.param pre_scas_w=140 pre_scas_l=0.35 pre_rep_w=350
.param pre_sink_w=5 pre_sink_l=4
.param pre_cg_w=60 pre_cg_nf=4 pre_cg_l=0.15
.param pre_reg_w=20 pre_reg_l=0.5
.param pre_rb_l=10 pre_cac_w=20 pre_cac_l=20
.param pre_rz_l=5 pre_cz_w=25 pre_cz_l=25
.param pre_bias_w=4 pre_bias_l=2
.param pre_scb_w=1 pre_scb_l=1.5
.param pre_trk_w=40 pre_trk_l=0.3
.param pre_cdec_w=30 pre_cdec_l=30
.param pre_ff_w=144 pre_ffc_w=44

* regulation amplifier
.subckt preamp_reg vdd vss in cg_gate bias
* common source: lvt puts in near 0.5 V, leaving room for a 0.3 V dip
XMR cg_gate in vss vss sky130_fd_pr__nfet_01v8_lvt w={pre_reg_w} l={pre_reg_l} ad={0.29*pre_reg_w} as={0.29*pre_reg_w} pd={2*(pre_reg_w+0.29)} ps={2*(pre_reg_w+0.29)}
* load, 2 x 5 uA bias units
XML1 cg_gate load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pre_bias_w} l={pre_bias_l} ad={0.29*pre_bias_w} as={0.29*pre_bias_w} pd={2*(pre_bias_w+0.29)} ps={2*(pre_bias_w+0.29)}
XML2 cg_gate load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pre_bias_w} l={pre_bias_l} ad={0.29*pre_bias_w} as={0.29*pre_bias_w} pd={2*(pre_bias_w+0.29)} ps={2*(pre_bias_w+0.29)}
* The load gate is AC-coupled to in, so a large pulse turns the load on hard and
* lifts the common-gate gate within the pulse (class AB pull-up). The lvt
* pseudo-resistor (about 0.7 MOhm) gives the coupling 0.6 us.
XRB load_gate vss bias vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l={pre_rb_l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XCAC in load_gate sky130_fd_pr__cap_mim_m3_1 w={pre_cac_w} l={pre_cac_l}
* lead-lag: 4.6 kOhm sets the open-input crossover, 80 deg at tt
XRZ cg_gate zero vss sky130_fd_pr__res_high_po w=0.35 l={pre_rz_l}
XCZ zero vss sky130_fd_pr__cap_mim_m3_1 w={pre_cz_w} l={pre_cz_l}
.ends preamp_reg

* mirror device alone: input diode, cascode-bias and tracking replicas
.subckt preamp_diode vdd gate drain
XM drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pre_cell_w} l={pre_cell_l} ad={0.29*pre_cell_w} as={0.29*pre_cell_w} pd={2*(pre_cell_w+0.29)} ps={2*(pre_cell_w+0.29)}
.ends preamp_diode
.subckt preamp_diode2 vdd gate drain
X1 vdd gate drain preamp_diode
X2 vdd gate drain preamp_diode
.ends preamp_diode2
.subckt preamp_diode4 vdd gate drain
X1 vdd gate drain preamp_diode2
X2 vdd gate drain preamp_diode2
.ends preamp_diode4
.subckt preamp_diode8 vdd gate drain
X1 vdd gate drain preamp_diode4
X2 vdd gate drain preamp_diode4
.ends preamp_diode8
.subckt preamp_diode16 vdd gate drain
X1 vdd gate drain preamp_diode8
X2 vdd gate drain preamp_diode8
.ends preamp_diode16

* cascode replicas
.subckt preamp_fast_casc vdd source gate drain
XC drain gate source vdd sky130_fd_pr__pfet_01v8_lvt w={pre_fcas_w} l={pre_fcas_l} nf=2 ad={0.29*pre_fcas_w/2} as={0.29*pre_fcas_w} pd={pre_fcas_w+0.58} ps={2*pre_fcas_w+1.16}
.ends preamp_fast_casc
.subckt preamp_slow_casc vdd source gate drain
* wider than the bank cascode: offsets its lower drain voltage (DIBL)
XC drain gate source source sky130_fd_pr__pfet_01v8_lvt w={pre_rep_w} l={pre_scas_l} nf=2 ad={0.29*pre_rep_w/2} as={0.29*pre_rep_w} pd={pre_rep_w+0.58} ps={2*pre_rep_w+1.16}
.ends preamp_slow_casc

* fast cell: mirror device, switched pin and dump cascodes
.subckt preamp_fast_cell vdd gate x pin_gate dump_gate out dump
* unit mirror device: 1/32 of the input diode, matching area
XM x gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pre_cell_w} l={pre_cell_l} ad={0.29*pre_cell_w} as={0.29*pre_cell_w} pd={2*(pre_cell_w+0.29)} ps={2*(pre_cell_w+0.29)}
* L = 1 um for 60x intrinsic gain; W = 6 and two fingers keep the ifast pin
* near 0.2 pF, which is part of the fast shaper's tau1;
* the well stays at vdd so the gate-bulk capacitance does not bootstrap the gate
XCP out pin_gate x vdd sky130_fd_pr__pfet_01v8_lvt w={pre_fcas_w} l={pre_fcas_l} nf=2 ad={0.29*pre_fcas_w/2} as={0.29*pre_fcas_w} pd={pre_fcas_w+0.58} ps={2*pre_fcas_w+1.16}
XCD dump dump_gate x vdd sky130_fd_pr__pfet_01v8_lvt w={pre_fcas_w} l={pre_fcas_l} nf=2 ad={0.29*pre_fcas_w/2} as={0.29*pre_fcas_w} pd={pre_fcas_w+0.58} ps={2*pre_fcas_w+1.16}
.ends preamp_fast_cell
.subckt preamp_fast_cell2 vdd gate x pin_gate dump_gate out dump
X1 vdd gate x pin_gate dump_gate out dump preamp_fast_cell
X2 vdd gate x pin_gate dump_gate out dump preamp_fast_cell
.ends preamp_fast_cell2
.subckt preamp_fast_cell4 vdd gate x pin_gate dump_gate out dump
X1 vdd gate x pin_gate dump_gate out dump preamp_fast_cell2
X2 vdd gate x pin_gate dump_gate out dump preamp_fast_cell2
.ends preamp_fast_cell4
.subckt preamp_fast_cell8 vdd gate x pin_gate dump_gate out dump
X1 vdd gate x pin_gate dump_gate out dump preamp_fast_cell4
X2 vdd gate x pin_gate dump_gate out dump preamp_fast_cell4
.ends preamp_fast_cell8
.subckt preamp_fast_cell16 vdd gate x pin_gate dump_gate out dump
X1 vdd gate x pin_gate dump_gate out dump preamp_fast_cell8
X2 vdd gate x pin_gate dump_gate out dump preamp_fast_cell8
.ends preamp_fast_cell16

* slow cell: mirror device, tracking cascode, pin and dump switches
.subckt preamp_slow_cell vdd vss gate x casc_gate on off out dump
XM x gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pre_cell_w} l={pre_cell_l} ad={0.29*pre_cell_w} as={0.29*pre_cell_w} pd={2*(pre_cell_w+0.29)} ps={2*(pre_cell_w+0.29)}
* 400 squares in a well tied to x: the cascode drop at the 100 p.e. peak has
* to leave the cell in saturation, which 80 squares did not at 1.62 V
XC y casc_gate x x sky130_fd_pr__pfet_01v8_lvt w={pre_scas_w} l={pre_scas_l} nf=2 ad={0.29*pre_scas_w/2} as={0.29*pre_scas_w} pd={pre_scas_w+0.58} ps={2*pre_scas_w+1.16}
* steering switches: 20 mV at the 156 uA peak
XSP out on y vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSD dump off y vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends preamp_slow_cell
.subckt preamp_slow_cell2 vdd vss gate x casc_gate on off out dump
X1 vdd vss gate x casc_gate on off out dump preamp_slow_cell
X2 vdd vss gate x casc_gate on off out dump preamp_slow_cell
.ends preamp_slow_cell2
.subckt preamp_slow_cell4 vdd vss gate x casc_gate on off out dump
X1 vdd vss gate x casc_gate on off out dump preamp_slow_cell2
X2 vdd vss gate x casc_gate on off out dump preamp_slow_cell2
.ends preamp_slow_cell4
.subckt preamp_slow_cell8 vdd vss gate x casc_gate on off out dump
X1 vdd vss gate x casc_gate on off out dump preamp_slow_cell4
X2 vdd vss gate x casc_gate on off out dump preamp_slow_cell4
.ends preamp_slow_cell8

* sink cell: sink device and its switch, which is also its cascode
.subckt preamp_sink vss sink_gate casc_gate out
* 3 uA, Vdsat about 0.12 V: fits the islow pin at 0.25 V with the cascode
XS y sink_gate vss vss sky130_fd_pr__nfet_01v8 w={pre_sink_w} l={pre_sink_l} ad={0.29*pre_sink_w} as={0.29*pre_sink_w} pd={2*(pre_sink_w+0.29)} ps={2*(pre_sink_w+0.29)}
XE out casc_gate y vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends preamp_sink
.subckt preamp_sink2 vss sink_gate casc_gate out
X1 vss sink_gate casc_gate out preamp_sink
X2 vss sink_gate casc_gate out preamp_sink
.ends preamp_sink2
.subckt preamp_sink4 vss sink_gate casc_gate out
X1 vss sink_gate casc_gate out preamp_sink2
X2 vss sink_gate casc_gate out preamp_sink2
.ends preamp_sink4
.subckt preamp_sink8 vss sink_gate casc_gate out
X1 vss sink_gate casc_gate out preamp_sink4
X2 vss sink_gate casc_gate out preamp_sink4
.ends preamp_sink8
.subckt preamp_sink16 vss sink_gate casc_gate out
X1 vss sink_gate casc_gate out preamp_sink8
X2 vss sink_gate casc_gate out preamp_sink8
.ends preamp_sink16

* gain bit: complementary drives and the cascode-gate selectors of its branches
.subckt preamp_bit vdd vss bit fast_casc sink_casc inverted buffered fast_on fast_off sink_on
XN1 inverted bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 inverted bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 buffered inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 buffered inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS pass of 4 um: 0.4 kOhm, so the x-node swing cannot lift the cascode gate
XTP fast_casc buffered fast_on vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUP fast_on buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD fast_casc inverted fast_off vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUD fast_off inverted vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink cascode gate: bias when on, vss when off
XTK sink_casc buffered sink_on vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDK sink_on inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends preamp_bit

* everything but the regulation amplifier
.subckt preamp_core vdd vss in g0 g1 g2 g3 ifast islow ib cg_gate
* bias input: 2 x 5 uA units
XPB1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pre_bias_w} l={pre_bias_l} ad={0.29*pre_bias_w} as={0.29*pre_bias_w} pd={2*(pre_bias_w+0.29)} ps={2*(pre_bias_w+0.29)}
XPB2 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pre_bias_w} l={pre_bias_l} ad={0.29*pre_bias_w} as={0.29*pre_bias_w} pd={2*(pre_bias_w+0.29)} ps={2*(pre_bias_w+0.29)}
* sink reference: two cascoded sink cells at 3 uA
* 1.2 units: the sinks, and so I0 and every cell, run 20 % above the bias unit,
* which buys back the gate-line pole that the feed-forward capacitor costs
XPN sink_gate ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*pre_bias_w} l={pre_bias_l} ad={0.29*1.2*pre_bias_w} as={0.29*1.2*pre_bias_w} pd={2*(1.2*pre_bias_w+0.29)} ps={2*(1.2*pre_bias_w+0.29)}
XSREF vss sink_gate sink_casc sink_gate preamp_sink2
* sink cascode bias: y of every sink near 0.16 V
XPC sink_casc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pre_bias_w} l={pre_bias_l} ad={0.29*pre_bias_w} as={0.29*pre_bias_w} pd={2*(pre_bias_w+0.29)} ps={2*(pre_bias_w+0.29)}
XNC sink_casc sink_casc vss vss sky130_fd_pr__nfet_01v8 w={pre_scb_w} l={pre_scb_l} ad={0.29*pre_scb_w} as={0.29*pre_scb_w} pd={2*(pre_scb_w+0.29)} ps={2*(pre_scb_w+0.29)}

* fast cascode bias: cell and cascode replicas at the quiescent density
XRF1 vdd fast_ref fast_ref preamp_diode2
XRF2 vdd fast_ref fast_casc fast_casc preamp_fast_casc
XRF3 vdd fast_ref fast_casc fast_casc preamp_fast_casc
XSRF vss sink_gate sink_casc fast_casc preamp_sink2
* 1.8 pF holds the line against the cascodes' gate coupling
XCDF fast_casc vdd sky130_fd_pr__cap_mim_m3_1 w={pre_cdec_w} l={pre_cdec_l}

* input sink: 32 cells, 96 uA
XSIN1 vss sink_gate sink_casc in preamp_sink16
XSIN2 vss sink_gate sink_casc in preamp_sink16
* common gate: 400 squares, 5 mA in triode with 0.15 V across it
XCG gate cg_gate in vss sky130_fd_pr__nfet_01v8_lvt w={pre_cg_w} l={pre_cg_l} nf={pre_cg_nf} ad={0.29*pre_cg_w/2} as={0.29*pre_cg_w*(pre_cg_nf+2)/(2*pre_cg_nf)} pd={pre_cg_w+0.29*pre_cg_nf} ps={(pre_cg_w/pre_cg_nf+0.29)*(pre_cg_nf+2)}
* input diode: 32 cells
XIN1 vdd gate gate preamp_diode16
XIN2 vdd gate gate preamp_diode16

* Slow cascode gate, one cascode drop under the gate line at every current, so
* the slow cells see the diode's own Vsd up to the 100 p.e. peak. A 4-cell copy
* of the signal, tripled by an NMOS mirror, pulls 8 cascode replicas under an
* 8-cell replica diode; the copy is the class AB drive of the line. The
* replicas are 2.5 times as wide as a bank cascode, for the replicas' larger
* current at rest.
* The copy's own cascode gate is at vss: on slow_casc it lagged with the line
* it drives and the copy fell short at the edge of a large pulse.
XTC vdd vss gate track_x vss vdd vss track_mirror vss preamp_slow_cell4
XTN track_mirror track_mirror vss vss sky130_fd_pr__nfet_01v8 w={pre_trk_w} l={pre_trk_l} ad={0.29*pre_trk_w} as={0.29*pre_trk_w} pd={2*(pre_trk_w+0.29)} ps={2*(pre_trk_w+0.29)}
XTS1 slow_casc track_mirror vss vss sky130_fd_pr__nfet_01v8 w={pre_trk_w} l={pre_trk_l} ad={0.29*pre_trk_w} as={0.29*pre_trk_w} pd={2*(pre_trk_w+0.29)} ps={2*(pre_trk_w+0.29)}
XTS2 slow_casc track_mirror vss vss sky130_fd_pr__nfet_01v8 w={pre_trk_w} l={pre_trk_l} ad={0.29*pre_trk_w} as={0.29*pre_trk_w} pd={2*(pre_trk_w+0.29)} ps={2*(pre_trk_w+0.29)}
XTS3 slow_casc track_mirror vss vss sky130_fd_pr__nfet_01v8 w={pre_trk_w} l={pre_trk_l} ad={0.29*pre_trk_w} as={0.29*pre_trk_w} pd={2*(pre_trk_w+0.29)} ps={2*(pre_trk_w+0.29)}
XTD vdd track_gate track_gate preamp_diode8
* 16 more replica cells whose gate follows through 0.26 to 0.85 MOhm: a
* diode at DC only. At rest the copy (DIBL at its low drain) and the follower
* pass two to three times the 8 cells' share; with a doubling mirror and the
* 8-cell diode alone, track_gate sat 58 mV under the gate line at ff_cold and
* the slow cells left 4.4 uA on islow at code 15, which cost the held full
* scale its margin over the hold buffer's floor.
XTH vdd track_hold track_gate preamp_diode16
XTF track_gate vss track_hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTR1 vdd track_gate slow_casc slow_casc preamp_slow_casc
XTR2 vdd track_gate slow_casc slow_casc preamp_slow_casc
XTR3 vdd track_gate slow_casc slow_casc preamp_slow_casc
XTR4 vdd track_gate slow_casc slow_casc preamp_slow_casc
XTR5 vdd track_gate slow_casc slow_casc preamp_slow_casc
XTR6 vdd track_gate slow_casc slow_casc preamp_slow_casc
XTR7 vdd track_gate slow_casc slow_casc preamp_slow_casc
XTR8 vdd track_gate slow_casc slow_casc preamp_slow_casc

* Feed-forward: the follower's gate is AC-coupled to the gate line and pulls
* slow_casc down within the edge of a large pulse, against the 23 wide
* cascodes' gate coupling. At rest it sits one replica Vsg under slow_casc.
* 144 um on 1.94 pF: past that, each step gained less at ss_hot than the
* gate line's pole lost
XFF vss ff_gate slow_casc slow_casc sky130_fd_pr__pfet_01v8 w={pre_ff_w} l=0.15 nf=4 ad={0.29*pre_ff_w/2} as={0.29*pre_ff_w*3/4} pd={pre_ff_w/2+0.87} ps={pre_ff_w*3/4+1.74}
* at 1/8 width and 0.6 uA: the follower draws 8.6 uA at rest at ss_hot and
* 50 uA at ff_cold, where DIBL at its 1 V drain is largest
XFR ff_bias ff_bias slow_casc slow_casc sky130_fd_pr__pfet_01v8 w={pre_ff_w/8} l=0.15 ad={0.29*pre_ff_w/8} as={0.29*pre_ff_w/8} pd={2*(pre_ff_w/8+0.29)} ps={2*(pre_ff_w/8+0.29)}
XFS ff_bias sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
* 175 kOhm (ff_cold) to 525 kOhm (ss_hot): 0.4 to 1.1 us with the capacitor
XFB ff_gate vdd ff_bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFC gate ff_gate sky130_fd_pr__cap_mim_m3_1 w={pre_ffc_w} l={pre_ffc_w}

* gain bits
XB3 vdd vss g3 fast_casc sink_casc inverted3 buffered3 fast_on3 fast_off3 sink_on3 preamp_bit
XB2 vdd vss g2 fast_casc sink_casc inverted2 buffered2 fast_on2 fast_off2 sink_on2 preamp_bit
XB1 vdd vss g1 fast_casc sink_casc inverted1 buffered1 fast_on1 fast_off1 sink_on1 preamp_bit
XB0 vdd vss g0 fast_casc sink_casc inverted0 buffered0 fast_on0 fast_off0 sink_on0 preamp_bit

* fast bank: unit, 1, 1/2, 1/4, 1/8 (16, 16, 8, 4, 2 cells)
XFU vdd gate fast_x fast_casc vdd ifast vss preamp_fast_cell16
XF3 vdd gate fast_x3 fast_on3 fast_off3 ifast vss preamp_fast_cell16
XF2 vdd gate fast_x2 fast_on2 fast_off2 ifast vss preamp_fast_cell8
XF1 vdd gate fast_x1 fast_on1 fast_off1 ifast vss preamp_fast_cell4
XF0 vdd gate fast_x0 fast_on0 fast_off0 ifast vss preamp_fast_cell2
XKFU vss sink_gate sink_casc ifast preamp_sink16
XKF3 vss sink_gate sink_on3 ifast preamp_sink16
XKF2 vss sink_gate sink_on2 ifast preamp_sink8
XKF1 vss sink_gate sink_on1 ifast preamp_sink4
XKF0 vss sink_gate sink_on0 ifast preamp_sink2

* slow bank: unit, 1, 1/2, 1/4, 1/8 (8, 8, 4, 2, 1 cells)
XSU vdd vss gate slow_x slow_casc vdd vss islow vss preamp_slow_cell8
XS3 vdd vss gate slow_x3 slow_casc buffered3 inverted3 islow vss preamp_slow_cell8
XS2 vdd vss gate slow_x2 slow_casc buffered2 inverted2 islow vss preamp_slow_cell4
XS1 vdd vss gate slow_x1 slow_casc buffered1 inverted1 islow vss preamp_slow_cell2
XS0 vdd vss gate slow_x0 slow_casc buffered0 inverted0 islow vss preamp_slow_cell
XKSU vss sink_gate sink_casc islow preamp_sink8
XKS3 vss sink_gate sink_on3 islow preamp_sink8
XKS2 vss sink_gate sink_on2 islow preamp_sink4
XKS1 vss sink_gate sink_on1 islow preamp_sink2
XKS0 vss sink_gate sink_on0 islow preamp_sink
.ends preamp_core

.subckt preamp vdd vss in g0 g1 g2 g3 ifast islow ib
XREG vdd vss in cg_gate ib preamp_reg
XCORE vdd vss in g0 g1 g2 g3 ifast islow ib cg_gate preamp_core
.ends preamp
