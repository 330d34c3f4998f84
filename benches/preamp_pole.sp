preamp alone: gate-line pole, from a small current into the open input to the mirror's gate line
.include ip/preamp.spice
.param code=0

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Iib ib 0 10u
Xdut vdd 0 in g0 g1 g2 g3 ifast islow ib preamp

* The input is left open (1 fF of bench wiring), so that the input node's own pole lies
* far above the gate line's and the transfer to the gate line shows the latter alone.
Cin in 0 1f
Iin 0 in dc 0 ac 1

* outputs held at the shapers' input levels
Vfast ifast 0 0.4
Vslow islow 0 0.25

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
save in vdd xdut.xcore.gate
set worst = 1e12
set failures = 0
foreach k 0 15
  alterparam code=$k
  reset
  op
  let vin_op = v(in)
  let vsg_op = v(vdd) - v(xdut.xcore.gate)
  if vin_op < 0.3 | vin_op > 0.8 | vsg_op < 0.2 | vsg_op > 1.2
    let count = $failures + 1
    set failures = "$&count"
  end
  set operating_plot = $curplot

  ac dec 50 1e5 1e10
  let z = mag(v(xdut.xcore.gate))
  let z_dc = z[0]
  let limit = z_dc/sqrt(2)
  let pole = -1
  meas ac pole when z=$&limit fall=1 > /dev/null
  if pole < 1e6
    let count = $failures + 1
    set failures = "$&count"
  else
    if pole < $worst
      set worst = "$&pole"
    end
  end
  set ac_plot = $curplot
  destroy $operating_plot $ac_plot
end

if $failures = 0
  let pole_mhz = $worst/1e6
  echo "pole_mhz = $&pole_mhz"
else
  echo "preamp_pole: $failures failed measures or operating points"
end
.endc
.end
