"""Charges, levels and times of the model bench's decks."""

from string import Template
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PE = 160e-15

# preamp on its shapers, code 15: 10 and 50 p.e. are checks, never fitted
FAST_PE = 0.5
FIT_PE = (1, 3, 20, 30, 100)
CHECK_PE = (10, 50)
PEAK_PE = 10
BLOCK_PE = (FAST_PE, 1, 3, 10, 20, 30, 50, 100)
SETTLE = 3e-6
SPACING = 2e-6
SLOW_SEARCH = (50e-9, 600e-9)
CODE_GAIN = 2.875
Y_CAP = 25.9e-12           # the model's Y, as ip/sshaper.spice's C_Y
IN_RESISTANCE = 20         # the model's input: its pole stays under 0.1 ns with the anode's 5 pF

# slow shaper alone: the small charge sets its transfer, the large ones its floor
SHAPER_CHARGES = (1e-12, 12e-12, 18e-12, 25e-12, 35e-12)
SHAPER_SPACING = 3e-6

# track and hold alone
TH_LEVELS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
TH_SETTLE = 2e-6
TH_SPACING = 2e-6
TH_HOLD_AT = 1e-6          # after the level's step
TH_HOLD_FOR = 0.9e-6
READ_DELAY = 0.8e-6        # held value read this long after hold rises
EDGE = 2e-9

# the model's own record
RECORD_COUNT = 25
RECORD_PE = tuple(1 + 99 * n / (RECORD_COUNT - 1) for n in range(RECORD_COUNT))
RECORD_HOLD_FOR = 1.2e-6
FULL_SCALE_PE = 100


def slot_times(count, settle, spacing):
    return [settle + spacing * n for n in range(count)]


def pulse_lines(charges, times, node, vss="0"):
    return "\n".join(f"Xq{n} {node} {vss} pmt_pulse q={charge:.6g} t0={time:.9g}"
                     for n, (charge, time) in enumerate(zip(charges, times)))


def pwl(points):
    """PWL text; a value may be a number or a parameter's name."""
    return " ".join(f"{time:.9g} " + (f"{{{value}}}" if isinstance(value, str) else f"{value:.6g}")
                    for time, value in points)


def th_levels():
    """PWL points of the level and the hold strobe, and each slot's read times (tracked, held)."""
    level, hold, reads = [(0, TH_LEVELS[0])], [(0, 0)], []
    for n, value in enumerate(TH_LEVELS):
        start = TH_SETTLE + n * TH_SPACING
        if n:
            level += [(start, TH_LEVELS[n - 1]), (start + 20e-9, value)]
        rise = start + TH_HOLD_AT
        fall = rise + TH_HOLD_FOR
        hold += [(rise, 0), (rise + EDGE, "vdd"), (fall, "vdd"), (fall + EDGE, 0)]
        reads.append((rise - 20e-9, rise + READ_DELAY))
    stop = TH_SETTLE + len(TH_LEVELS) * TH_SPACING
    return level, hold, reads, stop


def hold_strobes(times, delay, vdd):
    points = [(0, 0)]
    for time in times:
        rise = time + delay
        points += [(rise, 0), (rise + EDGE, vdd), (rise + RECORD_HOLD_FOR, vdd), (rise + RECORD_HOLD_FOR + EDGE, 0)]
    return points


def fill(name, **values):
    """The deck benches/NAME.sp with its $-placeholders filled in."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return Template(text).substitute(root=ROOT, **values)
