"""The model bench: block simulations at the corner fit model/roc_channel.va, which then runs the slow record.

Run by the sign-off command once a corner, in the project's root.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import model_fit
from meas import model_plan as plan
from meas.signal import charge, extremum, mean_in, rising_edges
from meas.waves import read_wrdata

NGSPICE_ERRORS = ("error", "singular matrix", "timestep too small", "no convergence")


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


def run_deck(folder, name, text, data):
    """Write and run one ngspice deck in folder; the path of its wrdata file."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    output = folder / data
    output.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "-o", log.name, f"{name}.sp"], cwd=folder,
                          capture_output=True, text=True)
    lines = log.read_text(errors="replace").lower().splitlines() if log.is_file() else []
    bad = [line for line in lines if any(word in line for word in NGSPICE_ERRORS) and "warning" not in line]
    if done.returncode or bad or not output.is_file():
        reason = bad[0] if bad else f"exit {done.returncode}" if done.returncode else f"no {data}"
        raise BenchError(f"{name}: {reason} (see {log})")
    return output


def block_decks(folder, header, netlist):
    """Run the three transistor decks; their wrdata paths by name."""
    times = plan.slot_times(len(plan.BLOCK_PE), plan.SETTLE, plan.SPACING)
    blocks = plan.fill("model_blocks", header=header, netlist=netlist,
                       pulses=plan.pulse_lines([pe * plan.PE for pe in plan.BLOCK_PE], times, "in"),
                       stop=f"{times[-1] + plan.SPACING:.9g}")
    shaper_times = plan.slot_times(len(plan.SHAPER_CHARGES), plan.SETTLE, plan.SHAPER_SPACING)
    # the pulse's source runs from ground into Y, as the bank's current does
    shaper = plan.fill("model_sshaper", header=header, netlist=netlist,
                       pulses=plan.pulse_lines(plan.SHAPER_CHARGES, shaper_times, "0", vss="islow"),
                       stop=f"{shaper_times[-1] + plan.SHAPER_SPACING:.9g}")
    level, hold, _, stop = plan.th_levels()
    th = plan.fill("model_th", header=header, netlist=netlist, levels=plan.pwl(level), holds=plan.pwl(hold),
                   stop=f"{stop:.9g}")
    return {name: run_deck(folder, name, text, f"{name}.dat")
            for name, text in (("model_blocks", blocks), ("model_sshaper", shaper), ("model_th", th))}


# transistor figures

def _baseline(t, v, t0):
    return mean_in(t, v, t0 - 300e-9, t0 - 20e-9)


def _slow_swing(t, ssout, t0):
    """Baseline, lowest level and its delay after t0 for the slow pulse at t0."""
    base = _baseline(t, ssout, t0)
    time, level = extremum(t, ssout, t0 + plan.SLOW_SEARCH[0], t0 + plan.SLOW_SEARCH[1], -1)
    return base, level, time - t0


def _settled(t, v, name, before):
    """Fail unless v moved less than 1 mV over the microsecond before the first pulse."""
    window = (t >= before - 1e-6) & (t <= before - 20e-9)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"{name}: no samples before the first pulse")
    drift = np.ptp(v[window])
    if drift > 1e-3:
        raise BenchError(f"{name}: not settled before the first pulse ({drift * 1e3:.2f} mV)")


def blocks(path):
    """Rest levels, the slow peaks at every charge and the fast pulse at FAST_PE, from the block deck."""
    waves = read_wrdata(path, ["v(in)", "v(fsout)", "v(ssout)", "i(vmf)"])
    t = waves["time"]
    times = dict(zip(plan.BLOCK_PE, plan.slot_times(len(plan.BLOCK_PE), plan.SETTLE, plan.SPACING)))
    _settled(t, waves["v(ssout)"], "model_blocks ssout", plan.SETTLE)
    _settled(t, waves["v(fsout)"], "model_blocks fsout", plan.SETTLE)
    found = {"in_rest": _baseline(t, waves["v(in)"], plan.SETTLE), "slow": {}, "times": times}
    for pe, t0 in times.items():
        found["slow"][pe] = _slow_swing(t, waves["v(ssout)"], t0)
    found["slow_rest"] = found["slow"][min(plan.BLOCK_PE)][0]

    t0 = times[plan.FAST_PE]
    found["fast_rest"] = _baseline(t, waves["v(fsout)"], t0)
    found["fast_t0"] = t0
    found["fast_t"] = t
    found["fast_swing"] = found["fast_rest"] - waves["v(fsout)"]
    found["fast_bank_charge"] = charge(t, waves["i(vmf)"], t0 - 20e-9, t0 + 60e-9, t0 - 300e-9, t0 - 20e-9)
    top = times[max(plan.BLOCK_PE)]
    found["fast_floor"] = float(np.min(waves["v(fsout)"][(t >= top) & (t <= top + 100e-9)]))
    return found


def shaper(path, y_cap):
    """Slow shaper's poles and gain from its smallest charge, and its floor from the overloads."""
    waves = read_wrdata(path, ["v(ssout)"])
    t, ssout = waves["time"], waves["v(ssout)"]
    times = plan.slot_times(len(plan.SHAPER_CHARGES), plan.SETTLE, plan.SHAPER_SPACING)
    _settled(t, ssout, "model_sshaper ssout", plan.SETTLE)
    rest = _baseline(t, ssout, times[0])
    small = plan.SHAPER_CHARGES[0]
    fitted = model_fit.fit_slow_shape(t, rest - ssout, small, times[0], y_cap)
    per_charge = (rest - _slow_swing(t, ssout, times[0])[1]) / small
    linear, measured = [], []
    for q, t0 in zip(plan.SHAPER_CHARGES[1:], times[1:]):
        window = (t >= t0) & (t <= t0 + plan.SLOW_SEARCH[1])
        linear.append(rest - per_charge * q)
        measured.append(float(np.min(ssout[window])))
    fitted["slow_floor"], fitted["slow_soft"] = model_fit.fit_floor(linear, measured)
    return fitted


def hold(path):
    """Track-and-hold fit from the level steps."""
    waves = read_wrdata(path, ["v(level)", "v(hold)", "v(qout)"])
    t = waves["time"]
    _, _, reads, _ = plan.th_levels()
    levels = [np.interp(before, t, waves["v(level)"]) for before, _ in reads]
    tracked = [np.interp(before, t, waves["v(qout)"]) for before, _ in reads]
    held = [np.interp(after, t, waves["v(qout)"]) for _, after in reads]
    return model_fit.fit_hold(levels, tracked, held)


def unclipped(level, rest, floor, soft):
    """The swing that the slow shaper would give without its floor, or None if the floor hides it."""
    if level - floor < 3 * soft:
        return None
    return rest - (floor + soft * np.log(np.expm1((level - floor) / soft)))


# fit

def fit(block, shape, held):
    """The model's parameters at the corner, and the fit's own figures to print."""
    fast_charge = plan.FAST_PE * plan.PE
    if not block["fast_bank_charge"] > 0:
        raise model_fit.FitError("fast: no charge in the fast bank")
    fast = model_fit.fit_fast(block["fast_t"], block["fast_swing"], block["fast_bank_charge"], block["fast_t0"])
    parameters = {
        "in_rest": block["in_rest"], "in_resistance": plan.IN_RESISTANCE, "tau_mirror": fast["tau_mirror"],
        "fast_ratio": block["fast_bank_charge"] / (fast_charge * plan.CODE_GAIN),
        "fast_tau": fast["fast_tau"], "fast_gain": fast["fast_gain"],
        "fast_rest": block["fast_rest"], "fast_floor": block["fast_floor"], "fast_soft": 0.01,
        "y_cap": plan.Y_CAP, "y_tau": shape["y_tau"], "slow_tau": shape["slow_tau"], "slow_gain": shape["slow_gain"],
        "slow_rest": block["slow_rest"], "slow_floor": shape["slow_floor"], "slow_soft": shape["slow_soft"],
    }
    per_charge = model_fit.slow_peak_per_charge(shape["y_tau"], shape["slow_tau"], shape["slow_gain"], plan.Y_CAP,
                                                fast["tau_mirror"])
    charges, heights, dropped = [], [], []
    for pe in plan.FIT_PE:
        base, level, _ = block["slow"][pe]
        swing = unclipped(level, block["slow_rest"], shape["slow_floor"], shape["slow_soft"])
        if swing is None:
            dropped.append(pe)
            continue
        charges.append(pe * plan.PE)
        heights.append(swing - (block["slow_rest"] - base))
    bank = model_fit.fit_bank(charges, heights, per_charge, plan.CODE_GAIN, plan.Y_CAP)
    parameters |= {name: bank[name] for name in ("slow_ratio", "compress1", "compress2")}
    parameters |= {name: held[name] for name in ("buffer_offset", "pedestal0", "pedestal1", "pedestal_level",
                                                  "buffer_floor", "buffer_soft")}
    printed = {
        "fast_shape_rms": fast["fast_shape_rms"], "slow_shape_rms": shape["shape_rms"],
        "bank_fit_worst_pct": bank["worst_fit_pct"], "fit_charges_dropped": len(dropped),
        "buffer_floor_seen": int(held["floor_seen"]),
    }
    return parameters, printed


# the model's own runs

def model_deck(folder, name, parameters, charges, times, holds, stop, osdi):
    text = plan.fill("model_record", vdd=os.environ["SIGNOFF_VDD"], temp=os.environ["SIGNOFF_TEMP"],
                     parameters=" ".join(f"{key}={value:.9g}" for key, value in parameters.items()),
                     vth=f"{parameters['fast_rest'] - 0.05:.6g}", holds=plan.pwl(holds),
                     pulses=plan.pulse_lines([pe * plan.PE for pe in charges], times, "in"),
                     stop=f"{stop:.9g}", osdi=osdi, data=f"{name}.dat")
    return read_wrdata(run_deck(folder, name, text, f"{name}.dat"), ["v(ssout)", "v(hold)", "v(qout)"])


def model_peaks(folder, parameters, osdi):
    """The model's slow swing and its delay at each of the block deck's charges."""
    times = plan.slot_times(len(plan.BLOCK_PE), plan.SETTLE, plan.SPACING)
    waves = model_deck(folder, "model_peaks", parameters, plan.BLOCK_PE, times, [(0, 0)],
                       times[-1] + plan.SPACING, osdi)
    found = {}
    for pe, t0 in zip(plan.BLOCK_PE, times):
        base, level, delay = _slow_swing(waves["time"], waves["v(ssout)"], t0)
        found[pe] = (base - level, delay)
    return found


def model_record(folder, parameters, delay, osdi, vdd):
    """Held values of the model's record, RECORD_PE at code 15, each held at delay after its pulse."""
    times = plan.slot_times(plan.RECORD_COUNT, plan.SETTLE, plan.SPACING)
    waves = model_deck(folder, "model_record", parameters, plan.RECORD_PE, times,
                       plan.hold_strobes(times, delay, "vdd"), times[-1] + plan.SPACING, osdi)
    t = waves["time"]
    strobes = rising_edges(t, waves["v(hold)"], vdd / 2)
    held = []
    for t0 in times:
        found = strobes[(strobes > t0) & (strobes < t0 + plan.SPACING / 2)]
        if len(found) != 1:
            raise BenchError(f"model_record: {len(found)} hold strobes after the pulse at {t0:.6g} s")
        held.append(float(np.interp(found[0] + plan.READ_DELAY, t, waves["v(qout)"])))
    return np.array(held)


def write_record(path, held, block, peaks):
    lines = ["# model: charge (p.e.), held qout (V), code 15"]
    lines += [f"{pe:.4f} {value:.6f}" for pe, value in zip(plan.RECORD_PE, held)]
    lines += ["", "", "# slow-shaper swing (V) at code 15: charge (p.e.), transistors, model"]
    for pe in plan.BLOCK_PE:
        base, level, _ = block["slow"][pe]
        lines.append(f"{pe:.4f} {base - level:.6f} {peaks[pe][0]:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist and os.environ.get("SIGNOFF_VDD") and os.environ.get("SIGNOFF_TEMP")):
        sys.exit("error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    osdi = plan.ROOT / "build" / "model" / "roc_channel.osdi"
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if not osdi.is_file():
            raise BenchError(f"{osdi} is not built (make model)")
        paths = block_decks(folder, header, netlist)
        block = blocks(paths["model_blocks"])
        parameters, printed = fit(block, shaper(paths["model_sshaper"], plan.Y_CAP), hold(paths["model_th"]))
        peaks = model_peaks(folder, parameters, osdi)
        held = model_record(folder, parameters, peaks[plan.PEAK_PE][1], osdi, vdd)
        lin, deviation = model_fit.linearity_pct_fs(plan.RECORD_PE, held, plan.FULL_SCALE_PE)
        transistor = {pe: block["slow"][pe][0] - block["slow"][pe][1] for pe in plan.BLOCK_PE}
        errors = {pe: model_fit.error_pct(peaks[pe][0], transistor[pe]) for pe in plan.BLOCK_PE if pe != plan.FAST_PE}
    except (BenchError, model_fit.FitError, ValueError) as error:
        print(f"error: model: {error}")
        sys.exit(1)
    write_record(Path(folder) / "model_linearity.dat", held, block, peaks)

    print("model parameters: " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()))
    for pe in sorted(errors):
        kind = "check" if pe in plan.CHECK_PE else "fitted"
        print(f"slow swing at {pe:g} p.e. ({kind}): transistors {transistor[pe] * 1e3:.3f} mV, "
              f"model {peaks[pe][0] * 1e3:.3f} mV, {errors[pe]:.2f}%")
    for pe, value, pct in zip(plan.RECORD_PE, held, deviation):
        print(f"model held {value:.4f} V at {pe:.3f} p.e.: {pct:+.2f}% of full scale from the line")
    figures = dict(printed)
    figures |= {
        "slow_gain_100_10": (transistor[100] / 100) / (transistor[10] / 10),
        "hold_delay_ns": peaks[plan.PEAK_PE][1] * 1e9,
        "fit_err_pct": max(errors[pe] for pe in plan.FIT_PE),
        "lin_pct_fs": lin,
        "peak10_err_pct": errors[plan.PEAK_PE],
        "check_err_pct": max(errors[pe] for pe in plan.CHECK_PE if pe != plan.PEAK_PE),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
