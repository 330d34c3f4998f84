from pathlib import Path

import numpy as np
import pytest

from meas import chain, chain_plan
from tests.helpers import spec_row

BENCHES = Path(__file__).parent.parent / "benches"
SLOPE = {0: 0.002, 1: 0.002 * 1.125, 15: 0.002 * 2.875}  # held volts a p.e.
ZERO = {0: 0.896, 1: 0.894, 15: 0.882}
HOLD = 162e-9


def pulse_at(code, pe, counted=True):
    return next(p for p in chain_plan.plan()[0] if p.code == code and p.pe == pe and p.counted == counted)


def chain_waves(compression=None, shift=None, drop=(), extra=None, double=None, no_hold=None,
                load_hit=None, slope=None):
    """Waveforms of the chain bench: a trigger for each charge, a hold strobe at
    the slow peak and the held value on qout.

    compression: {code: c}, a slow gain that falls by c x pe/100, so by c at
    100 p.e.; shift: a slot whose held value moves up by 3% of its code's full
    scale; drop: slots that do not fire; no_hold: a slot without its strobe;
    load_hit: a load whose kick sets hit; slope: held volts a p.e. by code.
    hit follows trig and is cleared HIT_CLEAR after each slot.
    """
    compression = compression or {}
    slopes = {**SLOPE, **(slope or {})}
    pulses, loads, end = chain_plan.plan()
    t = np.arange(0, end + 100e-9, 0.5e-9)
    trig = np.zeros_like(t)
    hold = np.zeros_like(t)
    qout = np.zeros_like(t)
    ssout = np.zeros_like(t)
    for code in chain_plan.CODES:
        first = min(p.time for p in pulses if p.code == code)
        qout[t >= first - 1e-6] = ZERO[code]
        ssout[t >= first - 1e-6] = ZERO[code]
    rises = [p.time + 20e-9 for p in pulses if p.pe and p not in drop]
    rises += [extra] if extra is not None else []
    rises += [double.time + 80e-9] if double is not None else []
    for rise in rises:
        trig[(t >= rise) & (t < rise + 30e-9)] = 1.8
    hit = np.zeros_like(t)
    sets = sorted(rises + ([loads[load_hit][0] + 0.5e-6] if load_hit is not None else []))
    clears = sorted(p.time + chain_plan.HIT_CLEAR for p in pulses if p.counted)
    for rise in sets:
        later = [clear for clear in clears if clear > rise]
        hit[(t >= rise) & (t < (later[0] if later else end + 1))] = 1.8
    for p in pulses:
        if not p.pe:
            value = ZERO[p.code]
        else:
            value = ZERO[p.code] - slopes[p.code] * p.pe * (1 - compression.get(p.code, 0) * p.pe / 100)
            x = np.clip((t - p.time) / (HOLD / 2), 0, None)
            ssout -= slopes[p.code] * p.pe * (x / 2) ** 2 * np.exp(2 - x)
        if p == shift:
            value += 0.03 * slopes[p.code] * 100
        if p.counted and p != no_hold:
            strobe = (t >= p.time + HOLD) & (t < p.time + HOLD + chain_plan.HOLD_LENGTH)
            hold[strobe] = 1.8
            qout[strobe] = value
    flat = np.full_like(t, 0.998)
    waves = {"time": t, "v(trig)": trig, "v(hold)": hold, "v(qout)": qout, "v(xdut.ssout)": ssout,
             "v(xdut.fsout)": flat, "v(vbl_f)": flat, "v(hit)": hit}
    return waves, pulses, loads, end


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in chain.report(result) if " = " in line}


def test_chain_clean_sequence():
    waves, pulses, loads, end = chain_waves()
    found = figures(chain.evaluate(waves, 1.8, pulses, loads, end))
    assert found["errors"] == 0
    assert found["gain15_over_0"] == pytest.approx(2.875, rel=1e-4)
    assert found["gain_100_10"] == pytest.approx(1, abs=1e-4)
    assert found["recovered"] == 1
    assert found["hold_skew_ns"] < 1
    assert found["held_100_c15_v"] == pytest.approx(ZERO[15] - SLOPE[15] * 100, abs=1e-4)
    assert found["floor_margin_mv"] == pytest.approx((ZERO[15] - SLOPE[15] * 100 - 0.25) * 1e3, abs=0.1)
    assert found["hit_errors"] == 0
    assert found["load_hits"] == 0
    assert found["code1_gain"] == pytest.approx(1.125, abs=1e-4)
    assert found["code1_err_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("gain, error", [(2.0, 77.78), (1.0, 11.11), (1.1597, 3.084)])
def test_chain_code_one_gain_reads_a_reversed_or_lost_bit(gain, error):
    # 2.0: code 1 loaded bit-reversed (code 8); 1.0: the bit lost
    waves, pulses, loads, end = chain_waves(slope={1: 0.002 * gain})
    found = figures(chain.evaluate(waves, 1.8, pulses, loads, end))
    assert found["code1_gain"] == pytest.approx(gain, abs=1e-3)
    assert found["code1_err_pct"] == pytest.approx(error, abs=0.01)
    assert found["code1_err_pct"] > spec_row("code_one_gain")["max"]


@pytest.mark.parametrize("load", [0, 1])
def test_chain_counts_a_hit_set_by_either_load(load):
    waves, pulses, loads, end = chain_waves(load_hit=load)
    result = chain.evaluate(waves, 1.8, pulses, loads, end)
    assert result.load_hits == 1
    # the stray hit is still there when the empty slot after the load reads it
    assert result.hit_errors == 1
    assert figures(result)["load_hits"] > spec_row("code_load_hits")["max"]


def test_chain_counts_a_hit_that_is_not_set():
    waves, pulses, loads, end = chain_waves()
    slot = pulse_at(15, 40)
    waves["v(hit)"][(waves["time"] > slot.time) & (waves["time"] < slot.time + 1e-6)] = 0
    result = chain.evaluate(waves, 1.8, pulses, loads, end)
    assert result.hit_errors == 1
    assert result.errors == 1


def test_chain_logic_inputs_load_g3_first():
    pulses, loads, _ = chain_plan.plan()
    inputs = chain_plan.logic_inputs(pulses, loads)
    time, code = next(load for load in loads if load[1] == 1)
    edges = chain_plan.load_edges(time)

    def level(name, when):
        points = [(float(t), v) for t, v in inputs[name]]
        last = [v for t, v in points if t <= when][-1]
        return last != "0"

    assert [level("gain_d", edge) for edge in edges[:4]] == [False, False, False, True]
    assert level("gain_load", edges[4]) and not level("gain_load", edges[3]) and not level("gain_load", edges[5])
    assert level("gain_clk", edges[0] + 5e-9) and not level("gain_clk", edges[0] - 5e-9)
    assert not level("rst_n", 0.1e-6) and level("rst_n", chain_plan.SETTLE)


def test_chain_counts_each_kind_of_error():
    small = pulse_at(0, 0.33)
    cases = [
        (dict(drop=(small,)), "missed"),
        (dict(extra=pulse_at(15, 0).time + 300e-9), "false_triggers"),
        (dict(double=small), "extra"),
        (dict(shift=pulse_at(15, 70)), "off_line"),
    ]
    for change, kind in cases:
        waves, pulses, loads, end = chain_waves(**change)
        result = chain.evaluate(waves, 1.8, pulses, loads, end)
        assert getattr(result, kind) == 1, kind
        assert result.errors == 1, kind


@pytest.mark.parametrize("code", [0, 15])
def test_chain_slow_gain_sees_a_droop_at_either_code(code):
    waves, pulses, loads, end = chain_waves(compression={code: 0.10})
    found = figures(chain.evaluate(waves, 1.8, pulses, loads, end))
    assert found[f"gain_100_10_c{code}"] == pytest.approx(0.90 / 0.99, abs=1e-3)
    assert found[f"gain_100_10_c{15 - code}"] == pytest.approx(1.0, abs=1e-3)
    assert found["gain_100_10"] == pytest.approx(0.90 / 0.99, abs=1e-3)
    assert found["gain_100_10"] < spec_row("slow_gain_100_10")["min"]


@pytest.mark.parametrize("code", [0, 15])
def test_chain_line_alone_misses_a_five_percent_droop(code):
    waves, pulses, loads, end = chain_waves(compression={code: 0.05})
    result = chain.evaluate(waves, 1.8, pulses, loads, end)
    assert result.off_line == 0
    assert result.errors == 0
    assert 0.5 < result.worst_pct_fs < 2
    assert figures(result)["gain_100_10"] == pytest.approx(0.95 / 0.995, abs=1e-3)
    assert figures(result)["gain_100_10"] < spec_row("slow_gain_100_10")["min"]


@pytest.mark.parametrize("code", [0, 15])
def test_chain_recovery_must_fire_at_both_codes(code):
    waves, pulses, loads, end = chain_waves(drop=(pulse_at(code, 0.33, counted=False),))
    result = chain.evaluate(waves, 1.8, pulses, loads, end)
    assert result.recovered == {code: 0, 15 - code: 1}
    assert figures(result)["recovered"] == 0
    assert result.errors == 0


def test_chain_refuses_a_missing_hold_strobe():
    waves, pulses, loads, end = chain_waves(no_hold=pulse_at(15, 40))
    with pytest.raises(ValueError, match="hold strobe"):
        chain.evaluate(waves, 1.8, pulses, loads, end)


def test_chain_refuses_held_values_that_rise_with_charge():
    waves, pulses, loads, end = chain_waves()
    waves["v(qout)"] = 2 * ZERO[0] - waves["v(qout)"]
    with pytest.raises(ValueError, match="does not fall"):
        chain.evaluate(waves, 1.8, pulses, loads, end)


def test_chain_refuses_short_run():
    waves, pulses, loads, end = chain_waves()
    keep = waves["time"] < end / 2
    short = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(ValueError):
        chain.evaluate(short, 1.8, pulses, loads, end)


def test_chain_plan_large_before_small_at_both_codes():
    pulses = chain_plan.plan()[0]
    assert [p.pe for p in pulses if p.code == 1] == [0, chain_plan.CODE_ONE_PE]
    for code in (0, 15):
        charged = [p.pe for p in pulses if p.code == code and p.counted and p.pe]
        assert charged == [100, 70, 40, 10, 1, 0.33]
        recovery = [p for p in pulses if p.code == code and not p.counted]
        big = pulse_at(code, 100)
        assert [p.time - big.time for p in recovery] == [pytest.approx(200e-9)]


# The decks are committed and the check target runs these tests before it
# regenerates anything, so a plan edited without its deck fails here.
def test_chain_deck_matches_its_plan():
    assert (BENCHES / "chain.sp").read_text() == chain_plan.deck()


def test_chain_deck_follows_the_plan(monkeypatch):
    before = chain_plan.deck()
    monkeypatch.setattr(chain_plan, "SPACING", chain_plan.SPACING + 1e-6)
    assert chain_plan.deck() != before


def test_gain_ratio_deck_matches_its_plan():
    from meas import gain_plan
    assert (BENCHES / "gain_ratio.sp").read_text() == gain_plan.deck()


def test_chain_logic_edges_are_drawn_in_pieces():
    pulses, loads, _ = chain_plan.plan()
    inputs = chain_plan.logic_inputs(pulses, loads)
    for name, points in inputs.items():
        times = [float(t) for t, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name
    time, _ = loads[0]
    rise = time + 0.5 * chain_plan.CLOCK
    edge = [(float(t), v) for t, v in inputs["gain_clk"] if rise - 1e-12 <= float(t) <= rise + chain_plan.EDGE + 1e-12]
    assert len(edge) == chain_plan.EDGE_POINTS + 1
    assert edge[0][1] == "0" and edge[-1][1] == "{vdd}"
    shares = [float(v.strip("{}").split("*")[0]) for _, v in edge[1:-1]]
    assert shares == sorted(shares) and 0 < shares[0] < shares[-1] < 1
    assert ".option chgtol=" in chain_plan.deck()
