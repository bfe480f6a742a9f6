import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
READER = ROOT / "benches" / "oxide.py"
CASES = ROOT / "tests" / "cases" / "oxide"

# The known-answer runs simulate real kit devices, so they need ngspice and the
# IHP models. Every node is driven by an ideal source, so each peak is exact.
WINDOW = ("1e-6", "8e-6")
P_LINE = "XMP dp gp sp well sg13_lv_pmos w=1u\n+ l=0.13u ng=1    ; continued card\n"
N_LINE = "xmn dn gn vss bn sg13_lv_nmos w=1u l=0.13u $ bulk above the source\n"


def run_deck(folder, deck, cells):
    """Run a deck with the given cell text, as signoff leaves a run folder."""
    folder.mkdir()
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must point at the kit for the known-answer runs"
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "oxide.raw").is_file()
    return folder


def simulate(folder, cells):
    run_deck(folder, (CASES / "nested.sp").read_text(), cells)
    assert (folder / "oxide_ascii.raw").is_file()
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cells = (CASES / "cells.spice").read_text()
    assert P_LINE in cells and N_LINE in cells
    base = tmp_path_factory.mktemp("oxide")
    p_first = simulate(base / "p_first", cells)
    n_first = simulate(base / "n_first", cells.replace(P_LINE, "").replace(N_LINE, N_LINE + P_LINE))
    return {"p_first": p_first, "n_first": n_first}


def read(folder, start, stop, environment=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if environment is None else environment
    return subprocess.run([sys.executable, str(READER), f"--start={start}", f"--stop={stop}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    value = [line for line in lines if line.startswith("oxide_v = ")]
    worst = [line for line in lines if line.startswith("oxide worst: ")]
    assert len(value) == 1 and len(worst) == 1, result.stdout
    assert "=" not in worst[0]
    return float(value[0].split("=")[1]), worst[0]


def copy_run(source, target):
    shutil.copytree(source, target)
    return target


def assert_fails(result, words):
    assert result.returncode != 0
    assert "oxide_v" not in result.stdout
    assert words in result.stderr, result.stderr


# KNOWN ANSWER

@pytest.mark.parametrize("order", ["p_first", "n_first"])
def test_worst_device_in_window(runs, order):
    value, worst = figures(read(runs[order], *WINDOW))
    assert value == pytest.approx(1.25, abs=1e-4)
    assert worst.startswith("oxide worst: xdut.xcore.xmp gate-drain at 5.000 us")


@pytest.mark.parametrize("order", ["p_first", "n_first"])
def test_larger_peak_outside_window_counts_when_window_covers_it(runs, order):
    value, worst = figures(read(runs[order], "0", "10e-6"))
    assert value == pytest.approx(1.5, abs=1e-4)
    assert worst.startswith("oxide worst: xdut.xcore.xmn gate-source at 9.000 us")


def test_window_before_the_outside_peak(runs):
    value, worst = figures(read(runs["p_first"], "1e-6", "4e-6"))
    assert value == pytest.approx(1.1, abs=1e-4)
    assert worst.startswith("oxide worst: xdut.xcore.xmn gate-source at 3.000 us")


def test_window_edge_is_interpolated(runs):
    # the n-device gate ramps from 0 at 8 us to 1.5 V at 9 us
    value, worst = figures(read(runs["p_first"], "8.2e-6", "8.9e-6"))
    assert value == pytest.approx(1.35, abs=1e-4)
    assert worst.startswith("oxide worst: xdut.xcore.xmn gate-source at 8.900 us")


def test_ascii_raw(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "ascii")
    shutil.copy(folder / "oxide_ascii.raw", folder / "oxide.raw")
    value, worst = figures(read(folder, *WINDOW))
    assert value == pytest.approx(1.25, abs=1e-4)
    assert worst.startswith("oxide worst: xdut.xcore.xmp gate-drain at 5.000 us")


def test_include_from_project_root(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    (folder / "cells.spice").unlink()
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(".include cells.spice",
                                             ".include $ROOT/tests/cases/oxide/cells.spice"))
    value, worst = figures(read(folder, *WINDOW))
    assert value == pytest.approx(1.25, abs=1e-4)
    assert worst.startswith("oxide worst: xdut.xcore.xmp gate-drain at 5.000 us")


def test_repeated_definition(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    cells = folder / "cells.spice"
    text = cells.read_text()
    core = text[text.index(".SUBCKT core"):text.index(".ENDS core") + len(".ENDS core")]
    cells.write_text(text + core + "\n")
    value, _ = figures(read(folder, *WINDOW))
    assert value == pytest.approx(1.25, abs=1e-4)

    cells.write_text(text + core.replace(".ENDS core", "xmq dn gn vss bn sg13_lv_nmos\n.ENDS core") + "\n")
    assert_fails(read(folder, *WINDOW), "defined twice, differently")


# MISSING OR GARBLED INPUTS

def test_missing_raw(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    (folder / "oxide.raw").unlink()
    assert_fails(read(folder, *WINDOW), "raw file")


def test_missing_netlist(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    (folder / "run.sp").unlink()
    assert_fails(read(folder, *WINDOW), "is missing")


def test_missing_include(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    (folder / "cells.spice").unlink()
    assert_fails(read(folder, *WINDOW), "cells.spice is missing")


def test_no_signoff_dir(runs):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(read(runs["p_first"], *WINDOW, environment=environment), "SIGNOFF_DIR")


def test_node_absent_from_raw(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("sp well sg13_lv_pmos", "sp wells sg13_lv_pmos"))
    assert_fails(read(folder, *WINDOW), "node xdut.xcore.wells of xdut.xcore.xmp")


@pytest.mark.parametrize("garble, words", [
    ("@@ 3 0 1\n", "cannot read card"),
    ("xmq dn gn vss bn sg13_lv_nmos w={1u\n", "unbalanced"),
    ("xmq dn gn vss sg13_lv_nmos w=1u l=0.13u\n", "not d g s b"),
    ("xbad dn gn vss bn mystery\n", "not defined"),
    ("xshort dn gn core\n", "which has 5 ports"),
])
def test_garbled_line(runs, tmp_path, garble, words):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace(".ENDS core", garble + ".ENDS core"))
    assert_fails(read(folder, *WINDOW), words)


def test_no_mos_device(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    cells = folder / "cells.spice"
    text = cells.read_text().replace("sg13_lv_pmos", "rhigh").replace("sg13_lv_nmos", "rhigh")
    cells.write_text(text)
    assert_fails(read(folder, *WINDOW), "no MOS device")


def test_truncated_raw(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    raw = folder / "oxide.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    assert_fails(read(folder, *WINDOW), "cut short")


def test_garbled_raw_header(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    raw = folder / "oxide.raw"
    raw.write_bytes(raw.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    assert_fails(read(folder, *WINDOW), "no variable or point count")


def test_nan_in_window(runs, tmp_path):
    folder = copy_run(runs["p_first"], tmp_path / "run")
    raw = folder / "oxide.raw"
    content = bytearray(raw.read_bytes())
    header, _, _ = bytes(content).partition(b"Binary:\n")
    names = [line.split()[1] for line in header.decode().splitlines() if line.startswith("\t")]
    points = len(content[len(header) + 8:]) // (8 * len(names))
    data = np.frombuffer(bytes(content[len(header) + 8:]), dtype="<f8").reshape(points, len(names))
    row = int(np.searchsorted(data[:, 0], 4.5e-6))
    column = names.index("v(gp)") if "v(gp)" in names else names.index("gp")
    at = len(header) + 8 + 8 * (row * len(names) + column)
    content[at:at + 8] = np.array([np.nan], dtype="<f8").tobytes()
    raw.write_bytes(bytes(content))
    assert_fails(read(folder, *WINDOW), "node gp is not a finite number")


@pytest.mark.parametrize("start, stop, words", [
    ("2e-6", "2e-6", "is empty"),
    ("5e-6", "3e-6", "is empty"),
    ("9e-6", "12e-6", "outside the data"),
    ("-1e-6", "2e-6", "outside the data"),
])
def test_bad_window(runs, start, stop, words):
    assert_fails(read(runs["p_first"], start, stop), words)


# WELL JUNCTIONS

@pytest.fixture(scope="module")
def wells(tmp_path_factory):
    deck = (CASES / "junctions.sp").read_text()
    first = "xfirst well_first isolation_first wells\n"
    assert first in deck
    base = tmp_path_factory.mktemp("wells")
    cells = (CASES / "cells.spice").read_text()
    return {"first_listed": run_deck(base / "first_listed", deck, cells),
            "first_last": run_deck(base / "first_last",
                                   deck.replace(first, "").replace(".control", first + ".control"), cells)}


def read_junctions(folder, start, stop):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(READER), f"--start={start}", f"--stop={stop}",
                           "--junctions"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def junction_figure(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    value = [line for line in lines if line.startswith("well_forward_v = ")]
    worst = [line for line in lines if line.startswith("well worst: ")]
    assert len(value) == 1 and len(worst) == 1, result.stdout
    assert "=" not in worst[0]
    return float(value[0].split("=")[1]), worst[0]


@pytest.mark.parametrize("order", ["first_listed", "first_last"])
def test_largest_forward_bias(wells, order):
    value, worst = junction_figure(read_junctions(wells[order], "1e-6", "10e-6"))
    assert value == pytest.approx(0.25, abs=1e-4)
    assert worst == "well worst: xfirst p-well at 3.000 us, of 2 deep n-wells"


@pytest.mark.parametrize("order", ["first_listed", "first_last"])
def test_substrate_junction_and_reverse_bias_ignored(wells, order):
    # from 5 us the p-well of the first pair is only reverse biased, by up to 0.6 V
    value, worst = junction_figure(read_junctions(wells[order], "5e-6", "10e-6"))
    assert value == pytest.approx(0.15, abs=1e-4)
    assert worst.startswith("well worst: xsecond substrate at 6.000 us")


def test_no_well_pair_fails(runs):
    result = read_junctions(runs["p_first"], *WINDOW)
    assert_fails(result, "no pair of well and isolation nodes")
    assert "well_forward_v" not in result.stdout


def test_well_pair_outside_window_fails(wells):
    result = read_junctions(wells["first_listed"], "1e-6", "20e-6")
    assert_fails(result, "outside the data")


# FLAT EXTRACTED CELL

@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    deck = (CASES / "flat.sp").read_text()
    cells = (CASES / "flat_cells.spice").read_text()
    first = "vwell1 xswitch1_well vss pwl(0 0 2u 0 3u 0.4 4u 0 10u 0)\nvisolation1 xswitch1_isolation vss 0.2\n"
    assert first in cells
    base = tmp_path_factory.mktemp("flat")
    return {"first_listed": run_deck(base / "first_listed", deck, cells),
            "first_last": run_deck(base / "first_last", deck,
                                   cells.replace(first, "").replace("X0 ", first + "X0 "))}


@pytest.mark.parametrize("order", ["first_listed", "first_last"])
@pytest.mark.parametrize("start, stop, bias, words", [
    ("1e-6", "10e-6", 0.2, "well worst: xdut.xswitch1 p-well at 3.000 us, of 3 deep n-wells"),
    ("5e-6", "10e-6", 0.15, "well worst: xpair p-well at 8.000 us, of 3 deep n-wells"),
    ("5.5e-6", "7e-6", 0.1, "well worst: xdut.xswitch2 substrate at 6.000 us, of 3 deep n-wells"),
])
def test_flat_and_hierarchical_well_names(flat, order, start, stop, bias, words):
    value, worst = junction_figure(read_junctions(flat[order], start, stop))
    assert value == pytest.approx(bias, abs=1e-4)
    assert worst == words


def test_flat_device_oxide(flat):
    value, worst = figures(read(flat["first_listed"], "1e-6", "10e-6"))
    assert value == pytest.approx(1.0, abs=1e-4)
    assert worst == "oxide worst: xdut.x0 gate-source at 4.500 us, of 1 MOS devices"


def test_flat_well_without_its_isolation_is_no_pair(tmp_path):
    cells = (CASES / "flat_cells.spice").read_text().replace("xswitch1_isolation", "xswitch1_isolated")
    folder = run_deck(tmp_path / "run", (CASES / "flat.sp").read_text(), cells)
    value, worst = junction_figure(read_junctions(folder, "1e-6", "10e-6"))
    assert value == pytest.approx(0.15, abs=1e-4)
    assert worst == "well worst: xpair p-well at 8.000 us, of 2 deep n-wells"
