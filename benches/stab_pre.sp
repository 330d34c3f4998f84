preamp input regulation loop: loop gain by double injection at the common-gate gate
.include ip/preamp.spice
.param code=0 cin=5p

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* the chip's bias and the channel's own taps
Xbias vdd 0 vn vbl_f vbl_s bias
Xtaps vdd 0 vn ib ib_fs ib_cmp ib_ss ib_th taps

* loop broken between the regulation amplifier and the common-gate gate
XREG vdd 0 in reg_out ib preamp_reg
Vinj cg_gate reg_out dc 0 ac 1
Iinj 0 reg_out dc 0 ac 0
XCORE vdd 0 in g0 g1 g2 g3 ifast islow ib cg_gate preamp_core

* PMT capacitance; the shapers as loads
Cin in 0 {cin}
Xfast vdd 0 ifast fsout vbl_f ib_fs fshaper
Xslow vdd 0 islow ssout vbl_s ib_ss sshaper

* gain pins through 1 kOhm
Vg0 g0_drive 0 {vdd*(code%2)}
Vg1 g1_drive 0 {vdd*(floor(code/2)%2)}
Vg2 g2_drive 0 {vdd*(floor(code/4)%2)}
Vg3 g3_drive 0 {vdd*(floor(code/8)%2)}
Rg0 g0_drive g0 1k
Rg1 g1_drive g1 1k
Rg2 g2_drive g2 1k
Rg3 g3_drive g3 1k

.control
set num_threads=1
save in reg_out cg_gate vinj#branch
set worst_pm = 999
set worst_ugf = 0
set failures = 0
set in_low = 9
set in_high = -9
* in open (1 fF of bench wiring) and with the PMT's 5 pF, every gain code
foreach c 1f 5p
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam cin=$c
    alterparam code=$k
    reset
    op
    let vin_op = v(in)
    if vin_op < $in_low
      set in_low = "$&vin_op"
    end
    if vin_op > $in_high
      set in_high = "$&vin_op"
    end
    set operating_plot = $curplot

    * voltage injection
    alter Vinj ac=1
    alter Iinj ac=0
    ac dec 40 1e4 1e10
    let tv = -v(reg_out)/v(cg_gate)
    set voltage_plot = $curplot

    * current injection
    alter Vinj ac=0
    alter Iinj ac=1
    ac dec 40 1e4 1e10
    let iy = -i(vinj)
    let ti = (1-iy)/iy
    let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
    let tm = mag(t)
    let tp = 180/pi*cph(t)
    let ugf = -1
    let ph = 999
    meas ac ugf when tm=1 fall=1 > /dev/null
    meas ac ph find tp when tm=1 fall=1 > /dev/null
    if ugf < 0
      let count = $failures + 1
      set failures = "$&count"
    else
      if ph > 900
        let count = $failures + 1
        set failures = "$&count"
      else
        let pm = 180 + ph
        if pm < $worst_pm
          set worst_pm = "$&pm"
          set worst_ugf = "$&ugf"
        end
      end
    end
    set current_plot = $curplot
    destroy $operating_plot $voltage_plot $current_plot
  end
end

* a failed operating point shows as in far from its 0.5 V level
if $in_low < 0.3
  set failures = 99
end
if $in_high > 0.8
  set failures = 99
end
if $failures = 0
  let ugf_mhz = $worst_ugf/1e6
  echo "pm_deg = $worst_pm"
  echo "ugf_mhz = $&ugf_mhz"
  echo "in_dc_v = $in_low"
else
  echo "stab_pre: $failures failed measures or operating points"
end
.endc
.end
