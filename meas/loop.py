"""Phase margins of the stability benches, from loop gains found by double injection."""

import os
import sys
from pathlib import Path

import numpy as np

from meas.waves import read_ac


def loop_gain(v_network, v_amplifier, i_source):
    """Loop gain from the voltage injection's two sides and the current injection's Vinj current.

    Tv is the return voltage over the forward one, Ti the current into the
    amplifier side over that into the network, and the two combine by
    Middlebrook's rule.
    """
    tv = -v_amplifier / v_network
    ti = i_source / (1 - i_source)
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Crossover frequency and phase margin in degrees of a loop gain.

    The first crossing of unity from above is taken, interpolated in log
    frequency and dB. At the lowest frequency the loop must have gain above one
    and a phase between -135 and +45 degrees, as a negative-feedback loop has
    with at most its dominant pole below that frequency; outside that range it
    is positive feedback.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above one")
    if not -135 <= phase[0] <= 45:
        raise ValueError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: positive feedback")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise ValueError(f"no crossover below {frequency[-1]:.3g} Hz")
    k = below[0]
    db = 20 * np.log10(magnitude[k - 1:k + 1])
    share = db[0] / (db[0] - db[1])
    log_f = np.log10(frequency[k - 1:k + 1])
    crossover = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    return crossover, 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])


def margins(waves, count):
    """(low-frequency gain in dB, crossover, margin) of loops 1 to count.

    A bench breaks each loop with a source Vinj from the network side n to the
    amplifier side p and injects a current into n. For loop k it writes nK and
    pK, the two sides under voltage injection, and iK, Vinj's current under
    current injection.
    """
    if f"n{count + 1}" in waves:
        raise ValueError(f"the file holds more than {count} loops")
    found = []
    for k in range(1, count + 1):
        names = [f"n{k}", f"p{k}", f"i{k}"]
        missing = [name for name in names if name not in waves]
        if missing:
            raise ValueError(f"loop {k}: no column {', '.join(missing)}")
        gain = loop_gain(*(waves[name] for name in names))
        found.append((20 * np.log10(abs(gain[0])), *margin(waves["frequency"], gain)))
    return found


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python3 -m meas.loop BENCH LABEL [LABEL ...]  (one label a loop)")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    found = margins(read_ac(Path(folder) / f"{argv[0]}.dat"), len(argv) - 1)
    for label, (gain_db, crossover, phase_margin) in zip(argv[1:], found):
        print(f"{label}: loop gain {gain_db:.1f} dB, crossover {crossover / 1e6:.2f} MHz, margin {phase_margin:.1f} deg")
    worst = min(found, key=lambda loop: loop[2])
    print(f"ugf_mhz = {worst[1] / 1e6:.3f}")
    print(f"pm_deg = {worst[2]:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
