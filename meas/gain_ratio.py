"""Figures of the gain_ratio bench: each code's charge gain over code 0, against nominal."""

import os
import sys
from pathlib import Path

from meas.signal import charge, pulse_peaks
from meas.waves import read_wrdata

PE = 160e-15
INPUT_LEVEL = 2e-6
BEFORE, AFTER = 20e-9, 80e-9   # integration window about the input peak
PRE = (200e-9, 30e-9)          # standing current measured this far before
SLOW_ABOVE_PE = 5              # larger charges are read on the slow bank


def nominal(code):
    return 1 + (code >> 3 & 1) + (code >> 2 & 1) / 2 + (code >> 1 & 1) / 4 + (code & 1) / 8


def code_at(waves, index, vdd):
    return sum(1 << bit for bit in range(4) if waves[f"v(g{bit})"][index] > vdd / 2)


def bank_charges(waves, vdd):
    """{(bank, code): charge} for every input pulse, bank 'slow' or 'fast'."""
    t = waves["time"]
    found = {}
    for peak in pulse_peaks(t, waves["i(vpmt)"], INPUT_LEVEL):
        window = (peak - BEFORE, peak + AFTER, peak - PRE[0], peak - PRE[1])
        q_in = abs(charge(t, waves["i(vpmt)"], *window))
        bank = "slow" if q_in > SLOW_ABOVE_PE * PE else "fast"
        column = "i(vms)" if bank == "slow" else "i(vmf)"
        key = (bank, code_at(waves, t.searchsorted(peak), vdd))
        if key in found:
            raise ValueError(f"two charges for {key}")
        found[key] = charge(t, waves[column], *window) / q_in
    return found


def errors(found):
    """{(bank, code): error in %} of each code's gain ratio over code 0 from nominal."""
    result = {}
    for bank in ("slow", "fast"):
        missing = [code for code in range(16) if (bank, code) not in found]
        if missing:
            raise ValueError(f"{bank} bank: no charge at codes {missing}")
        base = found[(bank, 0)]
        if base == 0:
            raise ValueError(f"{bank} bank: no charge at code 0")
        for code in range(1, 16):
            ratio = found[(bank, code)] / base
            result[(bank, code)] = 100 * (ratio / nominal(code) - 1)
    return result


def worst(result):
    """The key of the largest error in magnitude."""
    return max(result, key=lambda key: abs(result[key]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = ["i(vpmt)", "i(vmf)", "i(vms)"] + [f"v(g{bit})" for bit in range(4)]
    waves = read_wrdata(Path(folder) / "gain_ratio.dat", columns)
    found = bank_charges(waves, vdd)
    result = errors(found)
    for (bank, code), error in sorted(result.items()):
        print(f"{bank} bank, code {code:2d}: ratio error {error:+.3f}%")
    print(f"gain_slow = {found[('slow', 0)]:.5f}")
    print(f"gain_fast = {found[('fast', 0)]:.5f}")
    key = worst(result)
    print(f"worst_code = {key[1]}")
    print(f"err_pct = {abs(result[key]):.4f}")


if __name__ == "__main__":
    main()
