import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"

# A pump of constant current whose packet lands within 1 ns of its edge
CURRENT = 10e-6
CAPACITANCE = 200e-12
PACKET = CURRENT * 0.5e-6 / CAPACITANCE  # 25 mV an edge
INSTANT = ((0.0, 0.0), (1e-9, 1.0), (500e-9, 1.0))


def pump(vin, current=CURRENT, landing=INSTANT):
    return loop.Pump(vin=vin, levels=(1.15, 1.25), currents=(current, current), landing=landing)


def model(offset=0.0, ratio=0.5, noise=0.0, rest=0.0, landing=INSTANT, strobe=300e-9):
    comparator = loop.Comparator(offset=offset, strobe_delay=strobe, supply_current=0.0, noise=noise)
    return loop.Loop(pumps=(pump(0.5, landing=landing), pump(0.65, landing=landing)),
                     rail=loop.Rail(capacitance=CAPACITANCE, rest_current=rest),
                     comparator=comparator, ratio=ratio)


# KNOWN ANSWERS

def test_threshold_is_the_reference_over_the_ratio():
    assert model().threshold == pytest.approx(1.2)
    assert model(offset=3e-3, ratio=0.4).threshold == pytest.approx(0.603 / 0.4)


def test_enabled_periods_carry_the_drain():
    drain = 3e-6
    trace = loop.simulate(model(), [0.55], [drain], [1.19], 4000)
    duty = trace.enabled[0, 500:].mean()
    assert duty == pytest.approx(drain / CURRENT, rel=0.01)


def test_one_period_on_one_off_gives_the_textbook_ripple_and_mean():
    # Each enabled period adds two packets and every period drains one, so
    # the loop runs one period on and one off. From the level v0 at the start
    # of a burst the waveform rises to v0 + 1.5 P and falls back to v0, and its
    # mean is v0 + 0.75 P.
    drain = PACKET * CAPACITANCE / 1e-6
    points = loop.operating_points(model(), [0.55], [drain], periods=400, settle=100, starts=1)
    trace = loop.simulate(model(), [0.55], [drain], [1.2 - 0.5 * 2 * PACKET], 500)
    low = trace.low[0, 100:].min()
    assert points.ripple[0] == pytest.approx(1.5 * PACKET, rel=0.01)
    assert trace.mean[0, 100:].mean() == pytest.approx(low + 0.75 * PACKET, abs=0.2e-3)
    assert not np.all(trace.enabled[0, 100:])


def test_light_load_sits_above_the_threshold():
    points = loop.operating_points(model(), [0.55], [0.5e-6])
    assert 1.2 < points.mean[0] < 1.2 + 2 * PACKET


def test_positive_offset_raises_the_mean_by_offset_over_ratio():
    base = loop.operating_points(model(), [0.55, 0.55], [0.0, 4e-6])
    raised = loop.operating_points(model(offset=5e-3), [0.55, 0.55], [0.0, 4e-6])
    assert raised.mean - base.mean == pytest.approx([10e-3, 10e-3], abs=1e-3)
    lowered = loop.operating_points(model(offset=-5e-3), [0.55, 0.55], [0.0, 4e-6])
    assert base.mean - lowered.mean == pytest.approx([10e-3, 10e-3], abs=1e-3)


def test_higher_ratio_lowers_the_mean():
    low = loop.operating_points(model(ratio=0.51), [0.55], [2e-6]).mean[0]
    high = loop.operating_points(model(ratio=0.49), [0.55], [2e-6]).mean[0]
    assert high - low == pytest.approx(0.6 / 0.49 - 0.6 / 0.51, rel=0.15)


def test_a_packet_landing_after_the_strobe_adds_a_packet_of_ripple():
    # Both packets land 200 ns after their edges. A strobe at 100 ns misses
    # branch B's packet, so at 4 uA, where bursts last several periods, one
    # more packet follows a crossing than with a strobe at 300 ns.
    late = ((0.0, 0.0), (199e-9, 0.0), (200e-9, 1.0), (500e-9, 1.0))
    after = loop.operating_points(model(landing=late, strobe=300e-9), [0.55], [4e-6])
    before = loop.operating_points(model(landing=late, strobe=100e-9), [0.55], [4e-6])
    assert before.ripple[0] - after.ripple[0] == pytest.approx(PACKET, rel=0.3)
    assert before.mean[0] > after.mean[0] + 0.25 * PACKET


def test_noise_spreads_the_decisions():
    quiet = loop.simulate(model(), [0.55], [2e-6], [1.19], 2000, seed=1)
    noisy = loop.simulate(model(noise=20e-3), [0.55], [2e-6], [1.19], 2000, seed=1)
    assert noisy.high[0, 200:].max() - noisy.low[0, 200:].min() > \
        quiet.high[0, 200:].max() - quiet.low[0, 200:].min()


def test_pump_line_and_interpolation_in_vin():
    sloped = loop.Pump(vin=0.5, levels=(1.15, 1.25), currents=(10e-6, 8e-6), landing=INSTANT)
    assert sloped.output_resistance == pytest.approx(50e3)
    assert sloped.open_circuit_voltage == pytest.approx(1.65)
    assert sloped.current(1.2) == pytest.approx(9e-6)
    steep = loop.Pump(vin=0.65, levels=(1.15, 1.25), currents=(20e-6, 18e-6), landing=INSTANT)
    pumps = loop.Loop(pumps=(steep, sloped), rail=loop.Rail(CAPACITANCE, 0.0),
                      comparator=loop.Comparator(0.0, 300e-9, 0.0, 0.0), ratio=0.5)
    _, low, high = pumps.pump_lines([0.5, 0.575, 0.65])
    assert low == pytest.approx([10e-6, 15e-6, 20e-6])
    assert high == pytest.approx([8e-6, 13e-6, 18e-6])
    with pytest.raises(loop.ModelError):
        pumps.pump_lines([0.7])


def test_load_steps_move_the_mean_down_and_back():
    steps = loop.load_steps(model(), 0.55, 0.0, 4e-6, 1e-3)
    assert steps.settle_mean < steps.base
    assert steps.lowest < steps.settle_mean < steps.highest


# BAD FIGURES

@pytest.mark.parametrize("fields", [
    {"levels": (1.25, 1.15)},
    {"currents": (10e-6, -1e-6)},
    {"landing": ((0.0, 0.0), (1e-9, 0.5))},
    {"landing": ((1e-9, 0.0), (500e-9, 1.0))},
    {"landing": ((0.0, 0.0), (300e-9, 1.0), (200e-9, 1.0))},
])
def test_pump_figures_that_cannot_be_right_fail(fields):
    values = {"vin": 0.5, "levels": (1.15, 1.25), "currents": (10e-6, 9e-6), "landing": INSTANT}
    values.update(fields)
    with pytest.raises(loop.ModelError):
        loop.Pump(**values)


def test_loop_figures_that_cannot_be_right_fail():
    with pytest.raises(loop.ModelError):
        model(ratio=1.5)
    with pytest.raises(loop.ModelError):
        model(strobe=600e-9)
    with pytest.raises(loop.ModelError):
        loop.Loop(pumps=(pump(0.5),), rail=loop.Rail(CAPACITANCE, 0.0),
                  comparator=loop.Comparator(0.0, 300e-9, 0.0, 0.0), ratio=0.5)


def test_block_log_figures_are_read_exactly():
    log = (CASES / "comparator.log").read_text()
    values = spice.figures(log, ("offset_mv", "divider_ratio", "t_strobe_ns"))
    assert values == {"offset_mv": -1.72756, "divider_ratio": 0.502247, "t_strobe_ns": 269.879}


@pytest.mark.parametrize("case, message", [
    ("missing_figure.log", "no figure divider_ratio"),
    ("garbled_figure.log", "not a number"),
    ("twice.log", "printed twice"),
    ("not_finite.log", "is nan"),
])
def test_bad_block_logs_fail(case, message):
    log = (CASES / case).read_text()
    with pytest.raises(spice.SimulationError, match=message):
        spice.figures(log, ("offset_mv", "divider_ratio"))


# HEADERS AND CELLS

def test_nominal_header_drops_mismatch_seed_load_and_comments():
    text = (CASES / "sample_header.spice").read_text()
    nominal, replaced = spice.nominal_header(text)
    assert replaced == 4
    assert "_mismatch" not in nominal and "seed" not in nominal and "iload" not in nominal
    assert ".lib /kit/cornerMOSlv.lib mos_tt" in nominal.splitlines()
    assert not any(line.startswith("*") for line in nominal.splitlines())
    assert spice.with_parameter(nominal, "vdd", "0.65").count(".param vdd=0.65") == 1


def test_nominal_header_fails_on_a_mismatch_it_cannot_replace():
    with pytest.raises(spice.SimulationError):
        spice.nominal_header(".include /kit/models_mismatch.lib\n")
    with pytest.raises(spice.SimulationError):
        spice.with_parameter(".param vrail=1.2\n", "vdd", "0.5")


def test_subcircuits_bring_what_they_use_and_nothing_else():
    text = (CASES / "cells.spice").read_text()
    found = spice.subcircuits(text, ("top",))
    names = [line.split()[1] for line in found.splitlines() if line.startswith(".subckt")]
    assert names == ["top", "middle", "leaf"]
    assert "unused" not in found
    with pytest.raises(spice.SimulationError, match="no subcircuit absent"):
        spice.subcircuits(text, ("absent",))


def test_shared_runs_compute_once(tmp_path):
    calls = []

    def compute(folder):
        calls.append(folder)
        return "offset_mv = 1\n"

    first = spice.shared(tmp_path, "comparator", ["header", "cells"], compute)
    second = spice.shared(tmp_path, "comparator", ["header", "cells"], compute)
    other = spice.shared(tmp_path, "comparator", ["header", "other cells"], compute)
    assert first == second
    assert other[1] != first[1]
    assert len(calls) == 2


def test_shared_folder_spans_a_whole_sign_off_run(tmp_path):
    import blocks

    root = tmp_path / "build" / "signoff" / "tayskip"
    bench = root / "spec" / "model" / "tt_sample_3"
    fault = root / "faults" / "divider_bottom_units_short" / "run" / "spec" / "model" / "tt"
    assert blocks.shared_folder(bench) == (root / "shared").resolve()
    assert blocks.shared_folder(fault) == (root / "shared").resolve()
    elsewhere = tmp_path / "build" / "runs" / "look" / "spec" / "model" / "tt"
    assert blocks.shared_folder(elsewhere) == (tmp_path / "build" / "runs" / "look" / "spec" / "shared").resolve()
