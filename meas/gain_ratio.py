"""Figures of the gain_ratio bench: each code's charge gain over code 0, against nominal."""

import os
import sys
from pathlib import Path

from meas import gain_plan
from meas.signal import charge, pulse_peaks
from meas.waves import read_wrdata

PE = 160e-15
INPUT_LEVEL = 2e-6
BEFORE, AFTER = 20e-9, 80e-9   # integration window about the input peak
PRE = (200e-9, 30e-9)          # standing current measured this far before
MATCH = 5e-9                   # a found input peak lies this close to its planned time
COLUMNS = {"slow": "i(vms)", "fast": "i(vmf)"}


def nominal(code):
    return 1 + (code >> 3 & 1) + (code >> 2 & 1) / 2 + (code >> 1 & 1) / 4 + (code & 1) / 8


def code_at(waves, index, vdd):
    return sum(1 << bit for bit in range(4) if waves[f"v(g{bit})"][index] > vdd / 2)


def bank_charges(waves, vdd, plan):
    """{(bank, pe, code): output charge over input charge} for every planned charge.

    Each input pulse must lie where the plan puts it, with the plan's code on
    the gain pins, and every planned charge must be found.
    """
    t = waves["time"]
    peaks = pulse_peaks(t, waves["i(vpmt)"], INPUT_LEVEL)
    if len(peaks) != len(plan):
        raise ValueError(f"{len(peaks)} input pulses, the plan has {len(plan)}")
    found = {}
    for peak, planned in zip(peaks, plan):
        if abs(peak - planned.time) > MATCH:
            raise ValueError(f"input peak at {peak:.6g} s, planned at {planned.time:.6g} s")
        code = code_at(waves, t.searchsorted(peak), vdd)
        if code != planned.code:
            raise ValueError(f"gain pins read code {code} at {peak:.6g} s, planned {planned.code}")
        window = (peak - BEFORE, peak + AFTER, peak - PRE[0], peak - PRE[1])
        q_in = abs(charge(t, waves["i(vpmt)"], *window))
        if not 0.8 < q_in / (planned.pe * PE) < 1.2:
            raise ValueError(f"input charge {q_in:.4g} C at {peak:.6g} s, planned {planned.pe} p.e.")
        key = (planned.bank, planned.pe, planned.code)
        if key in found:
            raise ValueError(f"two charges for {key}")
        found[key] = charge(t, waves[COLUMNS[planned.bank]], *window) / q_in
    return found


def errors(found):
    """{(bank, pe, code): error in %} of each code's gain over code 0 of the same bank and charge."""
    result = {}
    for bank, pe in sorted({key[:2] for key in found}):
        missing = [code for code in range(16) if (bank, pe, code) not in found]
        if missing:
            raise ValueError(f"{bank} bank at {pe} p.e.: no charge at codes {missing}")
        base = found[(bank, pe, 0)]
        if not base > 0:
            raise ValueError(f"{bank} bank at {pe} p.e.: gain {base:.4g} at code 0")
        for code in range(1, 16):
            ratio = found[(bank, pe, code)] / base
            result[(bank, pe, code)] = 100 * (ratio / nominal(code) - 1)
    return result


def worst(result):
    """The key of the largest error in magnitude."""
    return max(result, key=lambda key: abs(result[key]))


def figure_name(bank, pe):
    return f"{bank}_{pe:g}pe".replace(".", "p")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = ["i(vpmt)", "i(vmf)", "i(vms)"] + [f"v(g{bit})" for bit in range(4)]
    waves = read_wrdata(Path(folder) / "gain_ratio.dat", columns)
    found = bank_charges(waves, vdd, gain_plan.charges())
    result = errors(found)
    for (bank, pe, code), error in sorted(result.items()):
        print(f"{bank} bank, {pe:g} p.e., code {code:2d}: ratio error {error:+.3f}%")
    for bank, pe in sorted({key[:2] for key in found}):
        name = figure_name(bank, pe)
        print(f"gain_{name} = {found[(bank, pe, 0)]:.5f}")
        group = {key: value for key, value in result.items() if key[:2] == (bank, pe)}
        key = worst(group)
        print(f"err_{name}_pct = {abs(group[key]):.4f}")
        print(f"worst_code_{name} = {key[2]}")
    key = worst(result)
    print(f"worst_code = {key[2]}")
    print(f"err_pct = {abs(result[key]):.4f}")


if __name__ == "__main__":
    main()
