"""The chain bench's sequence of charges, gain codes and hold strobes.

`python3 -m meas.chain_plan` writes benches/chain.sp from this plan; the
chain's post script reads the same plan, so the deck and its measurement
cannot drift apart.
"""

from dataclasses import dataclass
from pathlib import Path

PE = 160e-15            # charge of one photoelectron
SETTLE = 3e-6           # bias, baselines and AC couplings settle
SPACING = 2e-6          # between slots
TRIGGER_WINDOW = 150e-9 # a pulse's own trigger must rise inside this
HOLD_DELAY = 160e-9     # input peak to hold; the calibration run sets the corner's slow peak
HOLD_LENGTH = 1.2e-6
READ_DELAY = 0.8e-6     # held value read this long after hold rises
RECOVERY_DELAY = 200e-9 # 0.33 p.e. this long after each 100 p.e.
LOAD_WAIT = 1.5e-6      # code load to the next slot
EDGE = 2e-9             # logic inputs and hold
EDGE_POINTS = 10        # pieces of each logic edge
PIN_RESISTANCE = 1e3
VTH_RESISTANCE = 10e3
FULL_SCALE_PE = 100
CHARGES = (100, 70, 40, 10, 1, 0.33)   # large before small, so a small pulse follows a large one
# Code 1 reads its gain at 40 p.e. against code 0: loaded bit-reversed it would
# be code 8. At 10 p.e. the held zero's own offset weighs four times as much.
CODE_ONE_PE = 40
SEQUENCE = ((0, CHARGES), (1, (CODE_ONE_PE,)), (15, CHARGES))
CODES = tuple(code for code, _ in SEQUENCE)
FULL_CODES = tuple(code for code, charges in SEQUENCE if charges == CHARGES)

# chctl: serial load, g3 first, then gain_load on the fifth gain_clk edge and
# blanking clocks; hit is read after each slot's trigger and cleared before the next
CLOCK = 40e-9           # gain_clk period, clocked only during loads
LOAD_CLOCKS = 15        # 4 shifts, the load, 8 blanking edges and 2 spare
RESET_END = 0.5e-6
HIT_READ = 400e-9       # slot to reading hit
HIT_CLEAR = 1.5e-6      # slot to hit_clr
CAL_FAST = SETTLE                      # 1 p.e. for A_1pe and the threshold
CAL_SLOW = SETTLE + 1e-6               # 10 p.e. for the slow peak's delay
CAL_END = CAL_SLOW + 600e-9


@dataclass(frozen=True)
class Pulse:
    """One slot of the sequence; a counted one gets a hold strobe.

    pe = 0 is a hold without charge, the code's zero for the slow gain.
    """

    time: float
    pe: float
    code: int
    counted: bool = True


def plan():
    """Pulses in time order, and the code loads as (time, code)."""
    pulses, loads = [], []
    time = SETTLE
    for index, (code, charges) in enumerate(SEQUENCE):
        if index:
            loads.append((time, code))
            time += LOAD_WAIT
        for pe in (0, *charges):
            pulses.append(Pulse(time, pe, code))
            if pe == 100:
                pulses.append(Pulse(time + RECOVERY_DELAY, 0.33, code, counted=False))
            time += SPACING
    return pulses, loads, time


def end_time():
    return plan()[2]


def _pwl(points):
    return " ".join(f"{t} {v}" for t, v in points)


def _level(share):
    """A PWL level as a share of vdd."""
    if share == 0:
        return "0"
    return "{vdd}" if share == 1 else f"{{{share:g}*vdd}}"


def _steps(changes):
    """PWL points of a logic level that starts low and takes each (time, high) in turn.

    Each edge is drawn as EDGE_POINTS straight pieces. ngspice puts a breakpoint
    on every corner and takes its first step after one at a tenth of the way to
    the next, so the corners hold the step near 20 ps through every edge of
    chctl's inputs. With two corners an edge the step grew to 0.6 ns across it,
    which the kit cells' femtofarad nodes do not survive at ff_cold: whole
    registers flipped on a falling gain_clk edge.
    """
    points, level = [(0, "0")], False
    for time, high in changes:
        if high != level:
            for number in range(EDGE_POINTS + 1):
                share = number / EDGE_POINTS
                points.append((f"{time + share * EDGE:.9g}", _level(share if high else 1 - share)))
            level = high
    return points


def load_edges(time):
    """Rising gain_clk edges of the load that starts at time; the fifth one loads."""
    return [time + (number + 0.5) * CLOCK for number in range(LOAD_CLOCKS)]


def logic_inputs(pulses, loads):
    """PWL points of chctl's inputs: rst_n, gain_d, gain_clk, gain_load and hit_clr."""
    clock, data, load, clear = [], [], [], []
    for time, code in loads:
        for number, edge in enumerate(load_edges(time)):
            clock += [(edge, True), (edge + CLOCK / 2, False)]
            if number < 4:
                data.append((edge - CLOCK / 2, code >> (3 - number) & 1))
        data.append((time + 4 * CLOCK, False))
        load += [(time + 4 * CLOCK, True), (time + 5 * CLOCK, False)]
    for pulse in pulses:
        if pulse.counted:
            clear += [(pulse.time + HIT_CLEAR, True), (pulse.time + HIT_CLEAR + 20e-9, False)]
    return {"rst_n": _steps([(RESET_END, True)]), "gain_d": _steps(data), "gain_clk": _steps(clock),
            "gain_load": _steps(load), "hit_clr": _steps(clear)}


def _hold_points(pulses):
    # Hold stays low in the calibration run (cal = 1), so that no release kicks ssout there.
    high = "{(1-cal)*vdd}"
    points = [(0, "0")]
    for pulse in pulses:
        if pulse.counted:
            rise = f"{pulse.time:.6g}+hold_delay"
            points += [(f"{{{rise}}}", "0"), (f"{{{rise}+{EDGE:g}}}", high),
                       (f"{{{rise}+{HOLD_LENGTH:g}}}", high), (f"{{{rise}+{HOLD_LENGTH + EDGE:g}}}", "0")]
    return points


def deck():
    pulses, loads, end = plan()
    columns = "v(in) v(xdut.fsout) v(trig) v(xdut.ssout) v(qout) v(vbl_f) v(hold) v(hit)"
    lines = [
        "chain: whole channel and its control logic, codes 0, 1 and 15, triggers and held values",
        "* Generated by python3 -m meas.chain_plan from meas/chain_plan.py; edit the plan, not this deck.",
        ".include ip/roc_channel.spice",
        ".include benches/pmt.spice",
        ".include build/chctl/chctl.spice",
        "",
        "* supply, through the bond wire's resistance",
        "Vsup vsup 0 {vdd}",
        "Rsup vsup vdd 0.5",
        "",
        "* the chip's bias, shared by its channels",
        "Xbias vdd 0 vn vbl_f vbl_s bias",
        "Xdut vdd 0 in g0 g1 g2 g3 vth hold trig qout vn vbl_f vbl_s roc_channel",
        "* next stage on qout, wire to the logic on trig",
        "Cqout qout 0 5p",
        "Ctrig trig 0 20f",
        "",
        "* chctl's gate netlist on its own supply: it loads the gain code and latches trig",
        "Vdig vdigs 0 {vdd}",
        "Rdig vdigs vdig 0.5",
        "Xctl vdig 0 rst_n gain_d gain_clk gain_load trig hit_clr gain_q g0 g1 g2 g3 hit chctl",
        "Chit hit 0 10f",
        "Cgain_q gain_q 0 10f",
        "* A cell's node holds 1 to 4 fC, under ngspice's default charge tolerance of",
        "* 10 fC, and trig's edges were crossed in 1 to 10 ns steps, so the hit latch",
        "* missed rising trig edges and set on slow falling ones (ff_cold, ss_cold).",
        "* The charge tolerance goes under that charge and reltol to 1e-4.",
        ".option chgtol=1e-16 reltol=1e-4",
        "",
        "* threshold from the bench, set before and after the calibration run",
        "Vvth vths 0 0.8",
        f"Rvth vths vth {VTH_RESISTANCE:g}",
        "",
        "* logic inputs and hold, through the driver's resistance",
        f".param cal=1 pe=160f hold_delay={HOLD_DELAY:g}",
    ]
    for name, points in logic_inputs(pulses, loads).items():
        lines.append(f"V{name} {name}s 0 pwl({_pwl(points)})")
        lines.append(f"R{name} {name}s {name} {PIN_RESISTANCE:g}")
    lines.append(f"Vhold holds 0 pwl({_pwl(_hold_points(pulses))})")
    lines.append(f"Rhold holds hold {PIN_RESISTANCE:g}")
    lines += [
        "",
        "* anode: the calibration pulses run alone (cal = 1), then the sequence (cal = 0)",
        "Xanode in 0 pmt_anode",
        f"Xcal1 in 0 pmt_pulse q={{cal*pe}} t0={CAL_FAST:.6g}",
        f"Xcal10 in 0 pmt_pulse q={{cal*10*pe}} t0={CAL_SLOW:.6g}",
    ]
    for number, pulse in enumerate(pulse for pulse in pulses if pulse.pe):
        lines.append(f"Xp{number} in 0 pmt_pulse q={{(1-cal)*{pulse.pe:g}*pe}} t0={pulse.time:.6g}")
    lines += [
        "",
        f".save {columns} i(vsup)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* The comparator loads fsout by a few percent more near its working point than",
        "* with vth far below, so vth starts 0.17 of the design A_1pe (120 mV) below vbl_f.",
        "op",
        "let vth_start = v(vbl_f) - 20.4m",
        "alter vvth dc = $&vth_start",
        "",
        "* calibration at code 0, read by meas.calibration: the threshold from 1 p.e.,",
        "* the hold delay from the slow peak of 10 p.e.",
        f"tran 0.2n {CAL_END:.6g} 0 20n",
        "wrdata chain_cal.dat v(xdut.fsout) v(vbl_f) v(xdut.ssout)",
        "shell PYTHONPATH=$ROOT python3 -m meas.calibration chain_cal.dat chain_cal.ngs "
        f"{CAL_FAST:.6g} {CAL_SLOW:.6g}",
        "source chain_cal.ngs",
        "",
        "* the sequence",
        "alterparam cal=0",
        "alterparam hold_delay=$hold_delay",
        "reset",
        "alter vvth dc = $vth_cal",
        f"tran 0.2n {end:.6g} 0 20n",
        f"wrdata chain.dat {columns} i(vsup)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent.parent / "benches" / "chain.sp"
    target.write_text(deck())
    print(f"wrote {target}")
