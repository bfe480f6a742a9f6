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


def pump(vin=0.55, current=CURRENT, landing=INSTANT, rested=(1.0, 1.0)):
    # A line so steep that the current is the same over the band: 1 uA less
    # across 1 kV.
    return loop.Pump(vin=vin, levels=(1.15, 1001.15), currents=(current, current - 1e-6),
                     landing=landing, rested=rested)


def model(offset=0.0, ratio=0.5, noise=0.0, rest=0.0, divider=0.0, landing=INSTANT, strobe=300e-9,
          lag=0.0, tau=1e-3, rested=(1.0, 1.0)):
    comparator = loop.Comparator(offset=offset, strobe_delay=strobe, supply_current=0.0, noise=noise)
    return loop.Loop(pump=pump(landing=landing, rested=rested),
                     rail=loop.Rail(capacitance=CAPACITANCE, rest_current=rest, divider_current=divider),
                     comparator=comparator,
                     tap=loop.Tap(ratio=ratio, step_ratio=ratio + lag, time_constant=tau))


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


def test_pump_line_and_the_charge_pump_law_in_vin():
    sloped = loop.Pump(vin=0.5, levels=(1.15, 1.25), currents=(10e-6, 8e-6), landing=INSTANT)
    assert sloped.output_resistance == pytest.approx(50e3)
    assert sloped.open_circuit_voltage == pytest.approx(1.65)
    assert sloped.current(1.2) == pytest.approx(9e-6)
    # The open-circuit voltage scales with vin, the resistance stays.
    assert sloped.current(1.2, 0.65) == pytest.approx((1.65 * 1.3 - 1.2) / 50e3)
    assert sloped.current(1.2, 0.4) == pytest.approx((1.65 * 0.8 - 1.2) / 50e3)
    assert sloped.current(1.2, [0.5, 0.65]) == pytest.approx([9e-6, (1.65 * 1.3 - 1.2) / 50e3])


def test_enabled_periods_drain_the_divider_and_skipped_ones_the_rest():
    # The pump's figures already carry the drivers' and the pump's own draw,
    # so with 3 uA of load, 1 uA at rest and nothing for the divider the
    # duty is (3 + 1) / (10 + 1), not the (3 + 1) / 10 of counting the rest
    # in enabled periods too.
    trace = loop.simulate(model(rest=1e-6), [0.55], [3e-6], [1.19], 6000)
    assert trace.enabled[0, 500:].mean() == pytest.approx(4 / 11, rel=0.01)
    trace = loop.simulate(model(rest=1e-6, divider=1e-6), [0.55], [3e-6], [1.19], 6000)
    assert trace.enabled[0, 500:].mean() == pytest.approx(0.4, rel=0.01)


def test_rested_packets_follow_every_skip():
    # With one period on and one off every enabled period is a rested one,
    # so rested packets of 1.25 times lower the duty by that factor.
    plain = loop.simulate(model(), [0.55], [4e-6], [1.19], 4000)
    rested = loop.simulate(model(rested=(1.25, 1.25)), [0.55], [4e-6], [1.19], 4000)
    assert plain.enabled[0, 500:].mean() == pytest.approx(0.4, rel=0.01)
    assert rested.enabled[0, 500:].mean() < 0.4 / 1.2


def test_rested_packets_outside_reason_fail():
    with pytest.raises(loop.ModelError):
        pump(rested=(0.2, 1.0))


def test_tap_error_decays_with_its_time_constant():
    # A fast step of vout moves the tap by its step ratio; the departure from
    # the DC share then decays with the time constant.
    tap = loop.Tap(ratio=0.5, step_ratio=0.48, time_constant=20e-6)
    assert tap.lag == pytest.approx(-0.02)
    error = loop.tap_error(0.0, 0.01, 1e-6, tap)
    assert error == pytest.approx(-0.02 * 0.01 * np.exp(-0.5e-6 / 20e-6))
    later = loop.tap_error(error, 0.0, 20e-6, tap)
    assert later == pytest.approx(error / np.e)


def test_lagging_tap_deepens_and_lengthens_a_load_step():
    # A tap that follows a fall of vout by less than its DC share reads vout
    # high, so the loop lets it fall further and recovers with the tap.
    settled = loop.load_steps(model(), 0.55, 1e-6, 6e-6, 1e-3)
    lagging = loop.load_steps(model(lag=-0.1, tau=50e-6), 0.55, 1e-6, 6e-6, 1e-3)
    assert settled.heavy.excursion < 1e-3
    assert lagging.heavy.excursion > settled.heavy.excursion + 5e-3
    assert lagging.heavy.recovery > settled.heavy.recovery + 20e-6


# BAD FIGURES

@pytest.mark.parametrize("fields", [
    {"levels": (1.25, 1.15)},
    {"currents": (10e-6, -1e-6)},
    {"currents": (9e-6, 10e-6)},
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
        model(tau=0.0)
    with pytest.raises(loop.ModelError):
        model(rest=1e-6, divider=2e-6)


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

def test_with_parameter_sets_one_line():
    assert spice.with_parameter(".param vdd=0.55\n", "vdd", "0.65").count(".param vdd=0.65") == 1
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


# PUMP START

def test_stage_levels_of_complete_transfers():
    import blocks

    levels = blocks.stage_levels(0.5, 1.15)
    assert levels[("a", 1)] == pytest.approx(0.5)
    assert levels[("a", 2)] == levels[("a", 3)] == pytest.approx((0.5 + 2.3) / 3)
    assert levels[("b", 1)] == levels[("b", 2)] == pytest.approx((1.0 + 1.15) / 3)
    assert levels[("b", 3)] == pytest.approx(1.15)


def test_stage_nodes_in_either_netlist():
    import blocks

    hierarchical = ".subckt tsk_pump vin vout\nxbranch_a vin vout tsk_pump_branch\n.ends\n" \
                   ".subckt tsk_pump_branch vin vout\n.ends\n"
    flat = ".subckt tsk_pump vin vout\nX0 xbranch_a_node1 vin vout vss sg13_lv_nmos\n.ends\n"
    assert blocks.stage_node(hierarchical, "a", 1) == "xpump.xbranch_a.node1"
    assert blocks.stage_node(flat, "b", 2) == "xpump.xbranch_b_node2"
    assert blocks.stage_node(flat, "a", 3) == blocks.stage_node(hierarchical, "a", 3) == "xpump.a_node3"


def test_wells_sit_at_their_switches_terminals():
    import blocks

    wells = blocks.well_levels(0.5, 1.15)
    shared_a, shared_b = (0.5 + 2.3) / 3, (1.0 + 1.15) / 3
    assert wells[("a", 1, "well")] == wells[("a", 1, "isolation")] == pytest.approx(0.5)
    assert wells[("a", 2, "well")] == pytest.approx(0.5)
    assert wells[("a", 2, "isolation")] == pytest.approx(shared_a)
    assert wells[("a", 4, "well")] == pytest.approx(shared_a)
    assert wells[("a", 4, "isolation")] == pytest.approx(1.15)
    assert wells[("b", 1, "isolation")] == pytest.approx(shared_b)
    assert wells[("b", 3, "well")] == pytest.approx(shared_b)
    assert wells[("b", 4, "well")] == wells[("b", 4, "isolation")] == pytest.approx(1.15)


def test_window_ripple_of_a_one_on_one_off_orbit():
    drain = PACKET * CAPACITANCE / 1e-6
    assert loop.window_ripple(model(), 0.55, drain, 20) == pytest.approx(1.5 * PACKET, rel=0.01)
