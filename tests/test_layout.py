"""layout/implants.py: diffusion and tap under neither implant, on known shapes and on fault L1.

The drawn core itself is checked by `make layout`, which runs layout/implants.py after drawing."""

import os
import re
import shutil
import subprocess
import textwrap

from helpers import ROOT

PYTHON = os.environ.get("PYTHON_EXE") or "python3"
CHECK = ROOT / "layout" / "implants.py"


def run(*args, cwd=ROOT):
    return subprocess.run([PYTHON, *map(str, args)], cwd=cwd, capture_output=True, text=True, timeout=300)


def counts(output):
    """{file name: pieces} from the check's report; every summary line must parse."""
    found = {}
    for line in output.splitlines():
        if line.startswith("  "):
            continue
        match = re.fullmatch(r"(\S+): (\d+) pieces of diffusion or tap under neither nsdm nor psdm", line)
        assert match, f"unparsed line: {line!r}"
        found[os.path.basename(match[1])] = int(match[2])
    return found


def write_gds(path, script):
    """A GDS drawn by a few klayout.db lines, in um: box(layer, x1, y1, x2, y2) in top or in sub, placed at (20, 0)."""
    program = textwrap.dedent("""
        import sys
        import klayout.db as db
        LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "poly": (66, 20)}
        layout = db.Layout()
        layout.dbu = 0.001
        top, sub = layout.create_cell("top"), layout.create_cell("sub")
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(20, 0))))
        def box(cell, layer, *corners):
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
        """) + textwrap.dedent(script) + "\nlayout.write(sys.argv[1])\n"
    result = subprocess.run([PYTHON, "-c", program, str(path)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


def test_known_pieces(tmp_path):
    # a diffusion half under nsdm, a tap whole under psdm, a diffusion whole under psdm,
    # and in a placed subcell a tap under nsdm and a diffusion under nothing
    write_gds(tmp_path / "known.gds", """
        box(top, "diff", 0, 0, 2, 1)
        box(top, "nsdm", 0, 0, 1, 1)
        box(top, "tap", 5, 0, 6, 1)
        box(top, "psdm", 4.8, -0.2, 6.2, 1.2)
        box(top, "diff", 8, 0, 9, 1)
        box(top, "psdm", 8, 0, 9, 1)
        box(sub, "tap", 0, 0, 1, 1)
        box(sub, "nsdm", 0, 0, 1, 1)
        box(sub, "diff", 3, 0, 4, 0.5)
        """)
    result = run(CHECK, tmp_path / "known.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert counts(result.stdout) == {"known.gds": 2}
    assert "  (1.000, 0.000) to (2.000, 1.000)" in result.stdout
    assert "  (23.000, 0.000) to (24.000, 0.500)" in result.stdout


def test_clean_shapes_pass(tmp_path):
    write_gds(tmp_path / "clean.gds", """
        box(top, "diff", 0, 0, 2, 1)
        box(top, "nsdm", -0.2, -0.2, 1, 1.2)
        box(top, "psdm", 1, -0.2, 2.2, 1.2)
        """)
    result = run(CHECK, tmp_path / "clean.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts(result.stdout) == {"clean.gds": 0}


def test_unreadable_inputs_fail(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file\n")
    write_gds(tmp_path / "empty.gds", 'box(top, "poly", 0, 0, 1, 1)')
    for args in ([], [tmp_path / "missing.gds"], [tmp_path / "garbled.gds"], [tmp_path / "empty.gds"]):
        result = run(CHECK, *args)
        assert result.returncode == 2, (args, result.stdout, result.stderr)


def build_core(root, out):
    result = run(root / "layout" / "core.py", out, cwd=root)
    assert result.returncode == 0, result.stderr
    return sorted(out.glob("*.gds"))


def test_fault_l1_is_found(tmp_path):
    copy = tmp_path / "copy"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "core.py", copy / "layout" / "core.py")
    shutil.copytree(ROOT / "ip", copy / "ip")
    patch = ROOT / "tests" / "faults" / "l1_tap_column_implant.patch"
    applied = subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    gds = build_core(copy, copy / "gds")
    result = run(CHECK, *gds)
    assert result.returncode == 1
    # two end columns of each strip long enough for a tap bar: four such strips in fshaper, twelve in preamp
    assert counts(result.stdout) == {"comp.gds": 0, "fshaper.gds": 8, "preamp.gds": 24}
