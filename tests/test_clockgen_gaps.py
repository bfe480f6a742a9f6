import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import clockgen  # noqa: E402

VIN = 0.5
VOUT = 1.2
PERIOD = 1e-6
START = 1e-6
STOP = 2e-6
RAMP = 4e-9
NS = 1e-9

# One period of each phase, as (time in ns, +1 rising or -1 falling), with
# every gap different. Branch A: y falls, even falls 90 ns later, odd rises,
# x rises 70 ns after it; x falls, odd falls 80 ns later, even rises, y rises
# 60 ns after it. The smallest boost gap is 60 ns (even against y) and the
# smallest main gap 100 ns (odd falling to even rising).
BRANCH_A = {"odd": [(230, 1), (600, -1)], "even": [(110, -1), (700, 1)],
            "x": [(300, 1), (520, -1)], "y": [(20, -1), (760, 1)]}

# Branch B in the same order, with a boost gap of 75 ns and a main gap of 110 ns
BRANCH_B = {"odd": [(215, 1), (610, -1)], "even": [(100, -1), (720, 1)],
            "x": [(330, 1), (522, -1)], "y": [(25, -1), (800, 1)]}

# Plates follow their phase, main plates by 15 ns, vin boost plates by 5 ns
# and vout boost plates by 8 ns.
DELAYS = {"main_odd": 15, "main_even": 15, "boost_x_in": 5, "boost_y_in": 5,
          "boost_x_out": 8, "boost_y_out": 8}
PHASE_OF = {"main_odd": "odd", "main_even": "even", "boost_x_in": "x", "boost_y_in": "y",
            "boost_x_out": "x", "boost_y_out": "y"}


def wave(time, edges, high, delay=0.0):
    """A periodic signal from 0 to high with 4 ns ramps centred on its edges."""
    edges = sorted((t * NS + delay * NS, d) for t, d in edges)
    level = high if edges[0][1] < 0 else 0.0
    points = [(time[0], level)]
    for period in range(int(time[-1] / PERIOD) + 1):
        for when, direction in edges:
            centre = period * PERIOD + when
            points.append((centre - RAMP / 2, level))
            level = high if direction > 0 else 0.0
            points.append((centre + RAMP / 2, level))
    points.append((time[-1] + PERIOD, level))
    grid, value = zip(*points)
    return np.interp(time, grid, value)


def waveforms(branches, sag=False):
    time = np.arange(0, 2.6e-6, 0.5 * NS)
    waves = {"time": time, "v(vin)": np.full_like(time, VIN), "v(vout)": np.full_like(time, VOUT)}
    for branch, phases in branches.items():
        for phase, edges in phases.items():
            waves[f"v({branch}_{phase})"] = wave(time, edges, VIN)
        for plate, delay in DELAYS.items():
            high = VOUT if plate.endswith("_out") else VIN
            waves[f"v({branch}_{plate})"] = wave(time, phases[PHASE_OF[plate]], high, delay)
    if sag:
        # the even plate of branch A dips through half of vin for 8 ns while high
        dip = (time > START + 800 * NS) & (time < START + 808 * NS)
        waves["v(a_main_even)"][dip] = 0.15
    return waves


def write(path, waves):
    names = list(clockgen.COLUMNS)
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            file.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    return path


def figures(branches, **options):
    return clockgen.figures(waveforms(branches, **options), START, STOP)


def test_known_gaps():
    result = figures({"a": BRANCH_A, "b": BRANCH_B})
    assert result["gap_boost_ns"] == pytest.approx(60.0, abs=0.5)
    assert result["gap_main_ns"] == pytest.approx(100.0, abs=0.5)


def test_known_sequence_gap():
    # Branch A's sequence gaps are 90, 120 and 70 ns after the rising clock and
    # 80, 100 and 60 ns after the falling one; branch B's least is 75 ns.
    result = figures({"a": BRANCH_A, "b": BRANCH_B})
    assert result["gap_sequence_ns"] == pytest.approx(60.0, abs=0.5)
    alone = figures({"a": BRANCH_B, "b": BRANCH_B})
    assert alone["gap_sequence_ns"] == pytest.approx(75.0, abs=0.5)


def test_sequence_gap_at_either_clock_edge():
    # x rises 20 ns after odd, so the rising clock's sequence has the least gap
    rising = dict(BRANCH_A, x=[(250, 1), (520, -1)])
    assert figures({"a": rising, "b": BRANCH_B})["gap_sequence_ns"] == pytest.approx(20.0, abs=0.5)
    assert figures({"a": BRANCH_B, "b": rising})["gap_sequence_ns"] == pytest.approx(20.0, abs=0.5)

    # odd falls 15 ns after x, so the falling clock's sequence has it
    falling = dict(BRANCH_A, odd=[(230, 1), (535, -1)])
    assert figures({"a": falling, "b": BRANCH_B})["gap_sequence_ns"] == pytest.approx(15.0, abs=0.5)
    assert figures({"a": BRANCH_B, "b": falling})["gap_sequence_ns"] == pytest.approx(15.0, abs=0.5)


def test_sequence_out_of_order_is_negative():
    # even falls 10 ns before y
    early = dict(BRANCH_A, even=[(10, -1), (700, 1)])
    assert figures({"a": early, "b": BRANCH_B})["gap_sequence_ns"] == pytest.approx(-10.0, abs=0.5)


def test_sequence_across_the_window_edge():
    # y falls 15 ns before the window, and even falls 5 ns into it
    wrapped = {"odd": [(150, 1), (600, -1)], "even": [(5, -1), (800, 1)],
               "x": [(300, 1), (500, -1)], "y": [(900, 1), (985, -1)]}
    assert figures({"a": wrapped, "b": BRANCH_B})["gap_sequence_ns"] == pytest.approx(20.0, abs=0.5)


def test_sequence_needs_one_edge_each_way():
    # odd rises twice and never falls
    edges = {phase: [[(t * NS, d) for t, d in BRANCH_A[phase]]] for phase in clockgen.PHASES}
    edges["odd"] = [[(230 * NS, 1), (600 * NS, 1)]]
    with pytest.raises(clockgen.FigureError, match="odd"):
        clockgen.sequence_gap(edges, PERIOD)


def test_sequence_at_the_plates():
    # Branch A's even plate rises at 715 ns and its vin y plate at 765 ns
    result = figures({"a": BRANCH_A, "b": BRANCH_B})
    assert result["gap_sequence_plates_ns"] == pytest.approx(50.0, abs=0.5)


def test_plates_follow_their_drivers():
    # Branch A's even plate rises at 715 ns and its vin y plate at 765 ns
    result = figures({"a": BRANCH_A, "b": BRANCH_B})
    assert result["gap_boost_plates_ns"] == pytest.approx(50.0, abs=0.5)
    assert result["gap_main_plates_ns"] == pytest.approx(100.0, abs=0.5)


def test_smaller_gap_in_either_branch():
    # swapping the branches swaps nothing in the worst gaps
    forward = figures({"a": BRANCH_A, "b": BRANCH_B})
    swapped = figures({"a": BRANCH_B, "b": BRANCH_A})
    assert forward == pytest.approx(swapped, abs=0.01)

    # B alone has the larger gaps, so the worst follows A into either branch
    alone = figures({"a": BRANCH_B, "b": BRANCH_B})
    assert alone["gap_boost_ns"] == pytest.approx(75.0, abs=0.5)
    assert alone["gap_main_ns"] == pytest.approx(110.0, abs=0.5)


def test_boost_high_as_main_moves_is_negative():
    # x rises 10 ns before odd, so it is high as odd moves
    early = dict(BRANCH_A, x=[(220, 1), (520, -1)], odd=[(230, 1), (600, -1)])
    result = figures({"a": early, "b": BRANCH_B})
    assert result["gap_boost_ns"] == pytest.approx(-10.0, abs=0.5)


def test_both_mains_high_is_negative():
    # even rises 10 ns before odd falls
    late = dict(BRANCH_A, even=[(110, -1), (590, 1)], y=[(20, -1), (760, 1)])
    result = figures({"a": late, "b": BRANCH_B})
    assert result["gap_main_ns"] == pytest.approx(-10.0, abs=0.5)


def test_gap_across_the_window_edge():
    # y falls 15 ns before the window, and even falls 5 ns into it
    wrapped = {"odd": [(150, 1), (600, -1)], "even": [(5, -1), (800, 1)],
               "x": [(300, 1), (500, -1)], "y": [(900, 1), (985, -1)]}
    assert figures({"a": wrapped, "b": BRANCH_B})["gap_boost_ns"] == pytest.approx(20.0, abs=0.5)

    # y still high from the period before as even falls
    overlapping = dict(wrapped, y=[(900, 1), (15, -1)])
    assert figures({"a": overlapping, "b": BRANCH_B})["gap_boost_ns"] == pytest.approx(-10.0, abs=0.5)


def test_plate_sag_is_not_an_edge():
    clean = figures({"a": BRANCH_A, "b": BRANCH_B})
    sagging = figures({"a": BRANCH_A, "b": BRANCH_B}, sag=True)
    assert sagging == pytest.approx(clean, abs=0.01)


def test_file_round_trip(tmp_path, capsys):
    path = write(tmp_path / "clockgen.txt", waveforms({"a": BRANCH_A, "b": BRANCH_B}))
    assert clockgen.main([str(path), "--start", str(START), "--stop", str(STOP)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gap_sequence_ns"]) == pytest.approx(60.0, abs=0.5)
    assert float(printed["gap_boost_ns"]) == pytest.approx(60.0, abs=0.5)
    assert float(printed["gap_main_plates_ns"]) == pytest.approx(100.0, abs=0.5)


def test_phase_without_edges_fails():
    waves = waveforms({"a": BRANCH_A, "b": BRANCH_B})
    waves["v(b_x)"] = np.zeros_like(waves["time"])
    with pytest.raises(clockgen.FigureError, match="b_x"):
        clockgen.figures(waves, START, STOP)


def test_plate_that_never_follows_fails():
    waves = waveforms({"a": BRANCH_A, "b": BRANCH_B})
    waves["v(a_boost_y_out)"] = np.zeros_like(waves["time"])
    with pytest.raises(clockgen.FigureError, match="a_boost_y_out"):
        clockgen.figures(waves, START, STOP)


def test_missing_column_fails(tmp_path):
    waves = waveforms({"a": BRANCH_A, "b": BRANCH_B})
    path = write(tmp_path / "clockgen.txt", waves)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(b_boost_x_in)", "v(b_boost_x)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(clockgen.FigureError, match="no column v\\(b_boost_x_in\\)"):
        clockgen.read_waveforms(path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "clockgen.txt", waveforms({"a": BRANCH_A, "b": BRANCH_B}))
    lines = path.read_text().splitlines()
    words = lines[5].split()
    words[3] = "high"
    lines[5] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(clockgen.FigureError, match="not a number"):
        clockgen.read_waveforms(path)
    assert clockgen.main([str(path)]) == 1


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "clockgen.txt", waveforms({"a": BRANCH_A, "b": BRANCH_B}))
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(clockgen.FigureError, match="values for"):
        clockgen.read_waveforms(path)


def test_missing_file_fails(tmp_path):
    assert clockgen.main([str(tmp_path / "none.txt")]) == 1


def test_no_file_and_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert clockgen.main([]) == 2
