thr_spread: untrimmed trigger threshold at gain code 0, in p.e.
.include ip/roc_channel.spice
.include benches/pmt.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
* the chip's bias, shared by its channels
Xbias vdd 0 vn vbl_f vbl_s bias
Xdut vdd 0 in g0 g1 g2 g3 vth hold trig qout vn vbl_f vbl_s roc_channel
Cqout qout 0 5p
Ctrig trig 0 20f
Vvth vths 0 0.3
Rvth vths vth 10k
Vhold holds 0 0
Rhold holds hold 1k
Vg0 g0s 0 0
Vg1 g1s 0 0
Vg2 g2s 0 0
Vg3 g3s 0 0
Rg0 g0s g0 1k
Rg1 g1s g1 1k
Rg2 g2s g2 1k
Rg3 g3s g3 1k

* one charge of v(qpe) p.e. at 200 ns
Vqpe qpe 0 0.1
Xanode in 0 pmt_anode
Xp in 0 qpe pmt_scaled q=160f t0=200n

* The threshold sits a fixed 0.17 A_1pe below vbl, with A_1pe = 138 mV of the typical
* corner without mismatch (trigger bench, tt, schematic), so every offset shows.
.param vth_offset=23.5m
.csparam offset={vth_offset}
.csparam supply={vdd}
.save v(xdut.fsout) v(trig) v(vbl_f) v(xdut.xcmp.o2)
.control
set num_threads=1
* each analysis opens its own plot, so results are kept as variables

* threshold a fixed offset below the baseline reference
op
let vth_set = v(vbl_f) - offset
let half = supply/2
set vth_set = "$&vth_set"
set half = "$&half"
alter vvth dc = $vth_set

* The threshold charge is bracketed between a charge that does not fire and
* one that does, and the bracket is closed to 0.006 p.e. (+-0.003 about the
* result). Each new charge is a secant step on the comparator's gain-stage dip
* below its switching level, which is continuous in charge where trig is not;
* a step that fails to halve the bracket is followed by a bisection. The
* switching level is read where trig crosses half supply at 0.5 p.e.
set qb = 0.5
alter vqpe dc = $qb
tran 0.1n 400n 0 5n
meas tran top max v(trig) from=190n to=400n
if top lt $half
  echo "error: 0.5 p.e. does not fire the trigger"
  quit 1
end
meas tran vswitch find v(xdut.xcmp.o2) when v(trig)=$half rise=1
meas tran dip min v(xdut.xcmp.o2) from=190n to=400n
set vswitch = "$&vswitch"
let g = min(dip - $vswitch, -1m)
set gb = "$&g"
set qa = 0.05
alter vqpe dc = $qa
tran 0.1n 400n 0 5n
meas tran top max v(trig) from=190n to=400n
if top gt $half
  echo "error: 0.05 p.e. fires the trigger"
  quit 1
end
meas tran dip min v(xdut.xcmp.o2) from=190n to=400n
let g = max(dip - $vswitch, 1m)
set ga = "$&g"

set runs = 2
set side = 0
set bisect = 0
while $runs lt 14
  let width = $qb - $qa
  set width = "$&width"
  if $width le 0.006
    break
  end
  if $bisect = 1
    let q = ($qa + $qb)/2
  else
    let q = ($qa*$gb - $qb*$ga)/($gb - $ga)
  end
  set q = "$&q"
  alter vqpe dc = $q
  tran 0.1n 400n 0 5n
  meas tran top max v(trig) from=190n to=400n
  meas tran dip min v(xdut.xcmp.o2) from=190n to=400n
  if top gt $half
    let g = min(dip - $vswitch, -1m)
    set qb = $q
    set gb = "$&g"
    if $side = -1
      let h = $ga/2
      set ga = "$&h"
    end
    set side = -1
  else
    let g = max(dip - $vswitch, 1m)
    set qa = $q
    set ga = "$&g"
    if $side = 1
      let h = $gb/2
      set gb = "$&h"
    end
    set side = 1
  end
  let shrunk = ($qb - $qa) gt $width/2
  set bisect = "$&shrunk"
  let n = $runs + 1
  set runs = "$&n"
end
let width = $qb - $qa
if width gt 0.006
  echo "error: the threshold bracket did not close in 14 runs"
  quit 1
end
let thr_pe = ($qa + $qb)/2
echo "runs = $runs"
echo "thr_pe = $&thr_pe"
.endc
.end
