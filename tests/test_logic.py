"""chctl: its Icarus benches, the route count of its flow, and its gate netlist at transistor level."""

import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from meas import netlist

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PORTS = "vdd vss rst_n gain_d gain_clk gain_load trig hit_clr gain_q g0 g1 g2 g3 hit".split()


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s+=\s+(\S+)$", text)}


# logic.sh

def project_copy(tmp_path):
    """rtl/ and tests/faults/ in a folder of their own, to be changed there."""
    for folder in ("rtl", "tests/faults"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def logic(folder, path=None):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    env = dict(os.environ, PATH=path) if path else None
    return subprocess.run([shutil.which("sh"), "rtl/logic.sh"], cwd=folder, capture_output=True, text=True, timeout=120, env=env)


def test_logic_benches_pass_on_the_design(tmp_path):
    done = logic(project_copy(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": 0, "unknown_after_reset": 0}


def test_reversed_shift_fails_the_bench(tmp_path):
    folder = project_copy(tmp_path)
    patch = subprocess.run(["patch", "-p1", "-i", "tests/faults/f4_gain_shift_reversed.patch"], cwd=folder,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    done = logic(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["failures"] > 0
    assert found["unknown_after_reset"] == 0


def test_missing_figure_line_fails(tmp_path):
    folder = project_copy(tmp_path)
    bench = folder / "rtl" / "chctl_reset_tb.sv"
    bench.write_text(bench.read_text().replace('$display("unknown_after_reset = %0d", unknown);', ""))
    done = logic(folder)
    assert done.returncode != 0
    assert "unknown_after_reset" not in figures(done.stdout)


def test_compile_error_fails(tmp_path):
    folder = project_copy(tmp_path)
    design = folder / "rtl" / "chctl.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    assert logic(folder).returncode != 0


def test_missing_simulator_fails(tmp_path):
    # a PATH with the shell's tools and no Icarus
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("sh", "mktemp", "rm", "grep", "cat", "head", "dirname"):
        (tools / tool).symlink_to(shutil.which(tool))
    done = logic(project_copy(tmp_path / "copy"), path=str(tools))
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr


# route count from the flow's metrics

def route_violations(tmp_path, metrics):
    assert shutil.which("openroad"), "openroad is not on PATH"
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "chctl_drc.tcl")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, CHCTL_METRICS=str(metrics)))
    return done.returncode, figures(done.stdout)


def test_route_violations_read_from_metrics(tmp_path):
    code, found = route_violations(tmp_path, CASES / "route_metrics.json")
    assert code == 0
    assert found == {"route_violations": 3}


@pytest.mark.parametrize("text", [None, "{not json", '{"detailedroute__route__wirelength": 10}',
                                  '{"detailedroute__route__drc_errors": "many"}'])
def test_route_violations_missing_or_garbled_fail(tmp_path, text):
    metrics = tmp_path / "5_2_route.json"
    if text is not None:
        metrics.write_text(text)
    code, found = route_violations(tmp_path, metrics)
    assert code != 0
    assert "route_violations" not in found


# converter

def small():
    return (json.loads((CASES / "netlist_small.json").read_text()),
            netlist.kit_cells((CASES / "netlist_cells.spice").read_text()))


def test_converter_orders_pins_as_the_kit():
    module, cells = small()
    text, used, transistors = netlist.convert(module, cells, "small", "vdd vss clk d q0 q1".split())
    assert text.splitlines() == [
        ".subckt small vdd vss clk d q0 q1",
        "X1 d vss vss vdd vdd n6 sky130_fd_sc_hd__inv_1",
        "X2 clk n6 vdd vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1",
        "X3 vss vss vdd vdd n7 q0 sky130_fd_sc_hd__conb_1",
        ".ends small",
    ]
    assert used == ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1"]
    assert transistors == 5


def test_converter_writes_only_the_used_cells(tmp_path):
    module, _ = small()
    del module["modules"]["small"]["cells"]["$tie"]
    module["modules"]["small"]["ports"]["q"]["bits"] = [5]
    (tmp_path / "small.json").write_text(json.dumps(module))
    netlist.main([str(tmp_path / "small.json"), str(CASES / "netlist_cells.spice"), str(tmp_path / "small.spice"),
                  "--top", "small", "--ports", "vdd vss clk d q"])
    library = (tmp_path / "small_cells.spice").read_text()
    assert re.findall(r"(?m)^\.subckt (\S+)", library) == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1"]
    assert ".include small_cells.spice" in (tmp_path / "small.spice").read_text()


@pytest.mark.parametrize("change, message", [
    (lambda top: top["cells"]["$inverter"].update(type="sky130_fd_sc_hd__nand2_1"), "not a cell"),
    (lambda top: top["cells"]["$inverter"]["connections"].pop("A"), "pin A"),
    (lambda top: top["cells"]["$inverter"]["connections"].update(B=[3]), "no pin B"),
    (lambda top: top["ports"]["q"].update(bits=[3, 5]), "share one net"),
    (lambda top: top["ports"]["q"].update(bits=["0", 5]), "tie cell"),
])
def test_converter_refuses_a_broken_netlist(change, message):
    module, cells = small()
    change(module["modules"]["small"])
    with pytest.raises(ValueError, match=message):
        netlist.convert(module, cells, "small", "vdd vss clk d q0 q1".split())


def test_converter_refuses_another_port_list():
    module, cells = small()
    with pytest.raises(ValueError, match="port list"):
        netlist.convert(module, cells, "small", "vdd vss clk d q1 q0 extra".split())
    with pytest.raises(ValueError, match="no module"):
        netlist.convert(module, cells, "chctl", "vdd vss".split())


def test_converter_fails_on_garbled_input(tmp_path):
    (tmp_path / "bad.json").write_text('{"modules": {"small": ')
    with pytest.raises(SystemExit) as stop:
        netlist.main([str(tmp_path / "bad.json"), str(CASES / "netlist_cells.spice"), str(tmp_path / "out.spice"),
                      "--top", "small", "--ports", "vdd vss clk d q0 q1"])
    assert stop.value.code not in (0, None)
    assert not (tmp_path / "out.spice").exists()


# gate netlist at transistor level

# Code 1 goes in as 0 0 0 1 (g3 first) on gain_clk's edges at 30 to 90 ns and
# is loaded at 110 ns. Blanking lasts until the eighth edge after the load, at
# 270 ns: a trig at 150 ns must leave hit low, one at 300 ns must set it, and
# hit_clr at 360 ns clears it. The zeros shifted in after the load carry the
# code's 1 out to gain_q on the edge at 170 ns.
EDGES = [30 + 20 * index for index in range(14)]


def pwl(name, points, vdd):
    """A PWL source from (ns, level) steps with 0.5 ns edges; levels are 0 or 1 of vdd."""
    text, level = ["0 0"], 0
    for time, new in points:
        text += [f"{time}n {level * vdd}", f"{time + 0.5}n {new * vdd}"]
        level = new
    return f"V{name} {name} 0 PWL({' '.join(text)})"


def corner(name):
    """A corner of the locked limits: process, vdd and temp."""
    limits = tomllib.loads((ROOT / "signoff" / "channel.limits.toml").read_text())
    found = [entry for entry in limits["corner"] if entry["name"] == name]
    assert len(found) == 1, f"no corner {name}"
    return found[0]


def transistor_deck(spice, where):
    vdd = where["vdd"]
    clock = [step for edge in EDGES for step in ((edge, 1), (edge + 10, 0))]
    sources = [
        pwl("rst_n", [(15, 1)], vdd),
        pwl("gain_clk", clock, vdd),
        pwl("gain_d", [(80, 1), (100, 0)], vdd),
        pwl("gain_load", [(100, 1), (120, 0)], vdd),
        pwl("trig", [(150, 1), (180, 0), (300, 1), (330, 0)], vdd),
        pwl("hit_clr", [(360, 1), (380, 0)], vdd),
    ]
    probes = {
        "g0_before": ("g0", 105), "g1_before": ("g1", 105), "g2_before": ("g2", 105), "g3_before": ("g3", 105),
        "g0_loaded": ("g0", 125), "g1_loaded": ("g1", 125), "g2_loaded": ("g2", 125), "g3_loaded": ("g3", 125),
        "gain_q_before": ("gain_q", 165), "gain_q_out": ("gain_q", 180), "gain_q_after": ("gain_q", 200),
        "hit_blanked": ("hit", 200), "hit_set": ("hit", 340), "hit_cleared": ("hit", 400), "g0_end": ("g0", 400),
    }
    measures = "\n".join(f"meas tran {name} find v({node}) at={time}n" for name, (node, time) in probes.items())
    # The cells' nodes hold a few femtofarads, which ngspice's step control does
    # not follow, so the step is held to 0.1 ns: at 0.5 ns a register could miss
    # a shift at ff_cold.
    deck = f"""chctl gate netlist at transistor level, {where['name']}
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {where['process']}
.temp {where['temp']}
.include {spice}
Vdd vdd 0 {vdd}
{chr(10).join(sources)}
Xchctl vdd 0 rst_n gain_d gain_clk gain_load trig hit_clr gain_q g0 g1 g2 g3 hit chctl
* loads of the gain lines and the next channel's gain_d
Cg0 g0 0 20f
Cg1 g1 0 20f
Cg2 g2 0 20f
Cg3 g3 0 20f
Cq gain_q 0 5f
Chit hit 0 5f
.save v(g0) v(g1) v(g2) v(g3) v(gain_q) v(hit)
.control
tran 0.1n 420n
{measures}
.endc
.end
"""
    return deck, list(probes)


@pytest.fixture(scope="module")
def gate_netlist(tmp_path_factory):
    for tool in ("yosys", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    spice = tmp_path_factory.mktemp("netlist") / "chctl.spice"
    built = subprocess.run(["sh", str(ROOT / "rtl" / "netlist.sh"), str(spice)], cwd=ROOT, capture_output=True,
                           text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr
    assert (spice.parent / "chctl_cells.spice").exists()
    header = re.search(r"(?m)^\.subckt chctl (.*)$", spice.read_text())
    assert header and header[1].split() == PORTS
    return spice


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
@pytest.mark.parametrize("corner_name", ["tt", "ff_cold"])
def test_gate_netlist_loads_code_1_and_latches_hit(tmp_path, gate_netlist, corner_name):
    where = corner(corner_name)
    run = tmp_path / "run"
    run.mkdir()
    deck, names = transistor_deck(gate_netlist, where)
    (run / "chctl_tb.sp").write_text(deck)
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")
    done = subprocess.run(["ngspice", "-b", "chctl_tb.sp"], cwd=run, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(run)))
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]
    assert not re.search(r"(?im)^\s*(error|.*failed)", log), log[-3000:]
    found = figures(log)
    assert set(names) <= set(found), f"missing measures: {set(names) - set(found)}"

    high, low = 0.9 * where["vdd"], 0.1 * where["vdd"]
    expected = {
        "g0_before": 0, "g1_before": 0, "g2_before": 0, "g3_before": 0,
        "g0_loaded": 1, "g1_loaded": 0, "g2_loaded": 0, "g3_loaded": 0,
        "gain_q_before": 0, "gain_q_out": 1, "gain_q_after": 0,
        "hit_blanked": 0, "hit_set": 1, "hit_cleared": 0, "g0_end": 1,
    }
    wrong = {name: found[name] for name, level in expected.items()
             if not (found[name] > high if level else found[name] < low)}
    assert not wrong, wrong
