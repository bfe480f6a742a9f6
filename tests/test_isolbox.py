import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "isolbox.py"
CASES = ROOT / "tests" / "cases" / "isolbox"
INPUTS = {"schematic": "schematic.sp", "spice": "flat.spice", "ext": "flat.ext", "wells": "wells.txt"}

FIRST = "xfirst_xisolbox xfirst_well xfirst_isolation vss isolbox w=13.45u l=14.25u"
SECOND = "xsecond_xisolbox xsecond_well xsecond_isolation vss isolbox w=14.1u l=14.25u"


def prepare(tmp_path, edits=()):
    """Copies of the cases, each edit a (file, old, new)."""
    for name in INPUTS.values():
        shutil.copy(CASES / name, tmp_path / name)
    for name, old, new in edits:
        path = tmp_path / name
        text = path.read_text()
        assert old in text, f"{old!r} is not in {name}"
        path.write_text(text.replace(old, new))


def netlist(tmp_path, cell="pump"):
    command = [sys.executable, str(SCRIPT), "netlist", "--cell", cell, "--out", str(tmp_path / "out.spice")]
    for option, name in INPUTS.items():
        command += [f"--{option}", str(tmp_path / name)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def run(tmp_path, edits=(), cell="pump"):
    prepare(tmp_path, edits)
    return netlist(tmp_path, cell)


def fails(result, words):
    assert result.returncode != 0
    assert words in result.stderr, result.stderr


# KNOWN ANSWER

def test_one_junction_for_each_deep_nwell(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert ".subckt pump vin vout vss" in lines
    assert lines[-1] == ".ends pump"
    assert [line for line in lines if "isolbox" in line and not line.startswith("*")] == [FIRST, SECOND]
    assert "C3 xsecond_isolation vss 1.9f" in lines
    assert sum(line.startswith("X") for line in lines) == 4


def test_each_well_keeps_its_own_size_in_either_order(tmp_path):
    wells = (CASES / "wells.txt").read_text().splitlines()
    result = run(tmp_path, [("wells.txt", "\n".join(wells), "\n".join(reversed(wells)))])
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert [line for line in lines if "isolbox w=" in line] == [SECOND, FIRST]


# WHAT IT CANNOT PLACE

@pytest.mark.parametrize("option", list(INPUTS))
def test_missing_input(tmp_path, option):
    prepare(tmp_path)
    (tmp_path / INPUTS[option]).unlink()
    fails(netlist(tmp_path), "is missing")


@pytest.mark.parametrize("edit, words", [
    (("wells.txt", "xsecond_well", "-"), "its p-well has no name ('-')"),
    (("wells.txt", "xfirst_isolation", "dw_n5022_2205#"), "its deep n-well has no name ('dw_n5022_2205#')"),
    (("wells.txt", "xfirst_well xfirst_isolation", "xfirst_well xsecond_isolation"),
     "joins xfirst_well and xsecond_isolation, which no isolbox of the schematic joins"),
    (("wells.txt", "xsecond_well xsecond_isolation", "xfirst_well xfirst_isolation"), "xfirst_xisolbox is drawn twice"),
    (("wells.txt", "11.66 63.125 25.76 77.375 xsecond_well xsecond_isolation\n", ""),
     "the layout has 1 deep n-wells and the schematic 2 isolboxes"),
    (("wells.txt", "xsecond_isolation\n", "xsecond_isolation\n0 0 1 1 xthird_well xthird_isolation\n"),
     "the layout has 3 deep n-wells and the schematic 2 isolboxes"),
    (("wells.txt", "11.66 63.125", "11.66 sixty"), "cannot read"),
    (("wells.txt", "11.66 63.125 25.76", "25.76 63.125 11.66"), "cannot read"),
    (("flat.ext", 'substrate "vss"', 'substrate "a_3986_n14#"'), "joins vss, but the substrate is a_3986_n14#"),
    (("flat.ext", 'substrate "vss"', 'substrate "vss" 0\nsubstrate "vss"'), "names 2 substrates, not one"),
    (("flat.spice", "+ vin middle\n", ""), "Magic's netlist lacks the ports vin"),
    (("flat.spice", "xsecond_well", "xsecond_pwell"), "Magic's netlist has no net xsecond_well"),
    (("flat.spice", ".ends", "* no end"), "does not hold exactly one subcircuit"),
])
def test_refused(tmp_path, edit, words):
    result = run(tmp_path, [edit])
    fails(result, words)
    assert not (tmp_path / "out.spice").exists()


def test_unknown_cell(tmp_path):
    fails(run(tmp_path, cell="pumps"), "has no subcircuit pumps")


# RECOGNITION LAYERS

MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
switch = layout.create_cell("switch")
top = layout.create_cell("top")
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
box(switch, (32, 0), 0, 0, 12.6, 13.4)
ring = db.Region(db.Box(-425, -425, 13025, 13825)) - db.Region(db.Box(700, 700, 11900, 12700))
if sys.argv[2] == "ring":
    switch.shapes(layout.layer(31, 0)).insert(ring)
box(switch, (31, 0), 14.0, 2.0, 16.6, 5.0)
for x in (0, 40):
    top.insert(db.CellInstArray(switch.cell_index(), db.Trans(db.Point(x * 1000, 0))))
layout.write(sys.argv[1])
"""

COUNT = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
switch = layout.cell("switch")
marker = db.Region(switch.shapes(layout.layer(99, 31)))
texts = [shape.text.string for shape in switch.shapes(layout.layer(63, 0)).each()]
print(round(marker.area() / 1e6, 4), marker.count(), " ".join(texts))
"""


def python_exe():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return python


def mark(tmp_path, ring):
    gds = tmp_path / "magic.gds"
    made = subprocess.run([python_exe(), "-c", MAKE_GDS, str(gds), ring], capture_output=True, text=True, timeout=60)
    assert made.returncode == 0, made.stderr
    return subprocess.run([python_exe(), str(SCRIPT), "mark", str(gds), str(tmp_path / "marked.gds")],
                          capture_output=True, text=True, timeout=60)


def test_ring_marked_in_its_cell(tmp_path):
    result = mark(tmp_path, "ring")
    assert result.returncode == 0, result.stderr
    assert "isolbox recognition added to 1 rings" in result.stdout
    counted = subprocess.run([python_exe(), "-c", COUNT, str(tmp_path / "marked.gds")],
                             capture_output=True, text=True, timeout=60)
    assert counted.returncode == 0, counted.stderr
    # the ring alone, 13.45 um by 14.25 um less its 11.2 um by 12 um hole
    assert counted.stdout.split() == ["57.2625", "1", "isolbox"]


def test_deep_nwell_without_ring_fails(tmp_path):
    result = mark(tmp_path, "none")
    fails(result, "1 deep n-wells but 0 rings")
    assert not (tmp_path / "marked.gds").exists()
