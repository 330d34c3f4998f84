"""Known answers for the measurements inside the decks' control code, run in ngspice on stand-in circuits."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import loop
from meas.waves import read_ac

BENCHES = Path(__file__).parent.parent / "benches"


def control(deck):
    """The deck's .param, .csparam and .save lines and its control section."""
    text = (BENCHES / deck).read_text()
    lines = [line for line in text.splitlines() if re.match(r"\.(param|csparam|save)\b", line)]
    section = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert section, f"{deck} has no control section"
    return "\n".join(lines) + "\n" + section[0] + "\n"


def ngspice(tmp_path, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the decks' own measurements cannot be tested"
    (tmp_path / "test.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "SPICE_USERINIT_DIR": str(tmp_path)},
                          timeout=300)
    return done.returncode, done.stdout + done.stderr


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


# threshold search

def thr_deck(amplitude_a, amplitude_b):
    """Two stand-in channels: fsout falls by `amplitude` a p.e. (the anode's 5 pF
    takes 32 mV a p.e.) and trig rises smoothly, but not as a logistic, where
    fsout passes vth. The threshold is then the deck's offset over the amplitude.
    """
    return f"""thr_spread control code on stand-in channels
.include {BENCHES / 'pmt.spice'}
.param vdd=1.8
.subckt roc_channel vdd vss in g0 g1 g2 g3 vth hold trig qout vn vbl_f vbl_s amplitude=0.1
Rrest in vbl_f 1G
Bfast fsout vss V = v(vbl_f) - {{amplitude/32m}}*(v(vbl_f) - v(in))
Btrig trig vss V = 0.9*(1 + tanh(((v(vth) - v(fsout))/2m)*((v(vth) - v(fsout))/2m)*((v(vth) - v(fsout))/2m) + (v(vth) - v(fsout))/20m))
.ends roc_channel
Vdd vdd 0 1.8
Vbl vbl_f 0 1.0
Xa vdd 0 in_a 0 0 0 0 vth_a 0 trig_a qout_a 0 vbl_f 0 roc_channel amplitude={amplitude_a}
Xb vdd 0 in_b 0 0 0 0 vth_b 0 trig_b qout_b 0 vbl_f 0 roc_channel amplitude={amplitude_b}
Vvth vths 0 0.3
Rvth_a vths vth_a 10k
Rvth_b vths vth_b 10k
Vqpe_a qpe_a 0 0.1
Vqpe_b qpe_b 0 0.1
Xanode_a in_a 0 pmt_anode
Xanode_b in_b 0 pmt_anode
Xpulse_a in_a 0 qpe_a pmt_scaled q=160f t0={{pulse_time}}
Xpulse_b in_b 0 qpe_b pmt_scaled q=160f t0={{pulse_time}}
{control('thr_spread.sp')}.end
"""


def offset():
    return float(re.search(r"(?m)^\.param vth_offset=(\S+)m$", (BENCHES / "thr_spread.sp").read_text())[1]) * 1e-3


@pytest.mark.parametrize("amplitudes", [(0.100, 0.0875), (0.0875, 0.100)])
def test_threshold_search_finds_both_known_thresholds(tmp_path, amplitudes):
    code, log = ngspice(tmp_path, thr_deck(*amplitudes))
    assert code == 0, log
    found = figures(log)
    expected = [offset() / amplitude for amplitude in amplitudes]
    assert found["thr_pe"] == pytest.approx(expected[0], abs=0.0035)
    assert found["thr_b_pe"] == pytest.approx(expected[1], abs=0.0035)
    assert found["thr_diff_pe"] == pytest.approx((expected[0] - expected[1]) / np.sqrt(2), abs=0.005)
    assert found["runs"] <= 14


def test_threshold_search_fails_when_half_a_pe_does_not_fire(tmp_path):
    code, log = ngspice(tmp_path, thr_deck(0.100, 0.010))
    assert code != 0
    assert "error: 0.5 p.e. does not fire the trigger" in log
    assert "thr_pe =" not in log


# loop injections

GM, RO, CO, RN = 10e-3, 100e3, 1.6e-12, 1e3


def two_pole(frequency, gm, cn):
    """Loop gain of the stand-in amplifier (gm into Ro || Co) and its RC network, with its loading."""
    s = 2j * np.pi * frequency
    output = RO / (1 + s * RO * CO)
    network = RN + 1 / (s * cn)
    return gm * output * network / (output + network) / (1 + s * RN * cn)


def copies_deck():
    """stab_buf's injection lines on two copies of a known two-pole loop."""
    lets = [line for line in control("stab_buf.sp").splitlines() if re.match(r"(let [npi]\d|wrdata)", line)]
    return f"""copies of a known loop, read as stab_buf reads its own
.subckt two_pole gnd av=0 ai=0 cn=16p
Gamp p gnd inm gnd {GM}
Ro p gnd {RO}
Co p gnd {CO}
Vinj n p dc 0 ac {{av}}
Iinj gnd n dc 0 ac {{ai}}
Rn n inm {RN}
Cn inm gnd {{cn}}
.ends two_pole
Xv1 0 two_pole av=1 cn=16p
Xi1 0 two_pole ai=1 cn=16p
Xv2 0 two_pole av=1 cn=64p
Xi2 0 two_pole ai=1 cn=64p
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e3 1e9
{chr(10).join(lets)}
.endc
.end
"""


def test_copies_read_a_known_loop(tmp_path):
    code, log = ngspice(tmp_path, copies_deck())
    assert code == 0, log
    waves = read_ac(tmp_path / "stab_buf.dat")
    frequency = waves["frequency"]
    for k, cn in ((1, 16e-12), (2, 64e-12)):
        gain = loop.loop_gain(waves[f"n{k}"], waves[f"p{k}"], waves[f"i{k}"])
        assert np.allclose(gain, two_pole(frequency, GM, cn), rtol=1e-4)
    expected = [loop.margin(frequency, two_pole(frequency, GM, cn))[1] for cn in (16e-12, 64e-12)]
    found = [margin for _, _, margin in loop.margins(waves, 2)]
    assert found == pytest.approx(expected, abs=0.05)
    assert abs(expected[1] - expected[0]) > 10


def test_fast_shaper_sequence_reads_a_known_loop(tmp_path):
    # stab_fast alters the gain pins and the injections in one circuit; here
    # the pins double the stand-in's transconductance at code 15
    deck = f"""stab_fast control code on a known loop
.param vdd=1.8
Vbl vbl_f 0 1.0
Bamp p vbl_f I = ({GM} + {GM}*v(g0s)/1.8)*(v(inm) - v(vbl_f))
Ro p vbl_f {RO}
Co p vbl_f {CO}
Vinj n p dc 0 ac 1
Iinj 0 n dc 0 ac 0
Rn n inm {RN}
Cn inm vbl_f 16p
Vg0 g0s 0 0
Vg1 g1s 0 0
Vg2 g2s 0 0
Vg3 g3s 0 0
Rg0 g0s 0 1k
Rg1 g1s 0 1k
Rg2 g2s 0 1k
Rg3 g3s 0 1k
Vthr vths 0 0.98
Rth vths 0 10k
{control('stab_fast.sp')}.end
"""
    code, log = ngspice(tmp_path, deck)
    assert code == 0, log
    waves = read_ac(tmp_path / "stab_fast.dat")
    frequency = waves["frequency"]
    for k, gm in ((1, GM), (2, 2 * GM)):
        gain = loop.loop_gain(waves[f"n{k}"], waves[f"p{k}"], waves[f"i{k}"])
        assert np.allclose(gain, two_pole(frequency, gm, 16e-12), rtol=1e-4), f"loop {k}"
