import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import regulation  # noqa: E402

CASES = Path(__file__).parent / "cases" / "regulation"
STEP = 5e-9


def burst_clock(time, starts, pulses, swing=0.55):
    """A 1 MHz clock that runs for a number of whole pulses from each start."""
    clock = np.zeros_like(time)
    for start in starts:
        for pulse in range(pulses):
            rise = start + pulse * 1e-6
            clock[(time >= rise) & (time < rise + 0.5e-6)] = swing
    return clock


def write(path, time, vout, clock, power_in, power_out):
    with open(path, "w") as file:
        file.write(" ".join(regulation.COLUMNS) + "\n")
        for row in zip(time, vout, clock, power_in, power_out):
            file.write(" ".join(f"{value:.9g}" for value in row) + "\n")


@pytest.fixture
def sawtooth(tmp_path):
    """Bursts every 6 us from 2 us: vout jumps to 1.23 V at each burst and
    falls linearly to 1.17 V, so the mean over whole bursts is 1.2 V."""
    time = np.arange(0, 30e-6 + STEP / 2, STEP)
    starts = [2e-6, 8e-6, 14e-6, 20e-6, 26e-6]
    phase = np.mod(time - 2e-6, 6e-6) / 6e-6
    vout = 1.23 - 0.06 * phase
    vout[time < 2e-6] = 1.4    # before the first burst, outside the window
    clock = burst_clock(time, starts, pulses=2)
    power_in = np.full_like(time, 10e-6)
    power_in[time < 2e-6] = 50e-6
    power_out = np.full_like(time, 4.8e-6)
    path = tmp_path / "regulation.txt"
    write(path, time, vout, clock, power_in, power_out)
    return path


def test_known_sawtooth(sawtooth):
    result = regulation.figures(regulation.read_waveforms(sawtooth))
    assert result["bursts"] == 4
    assert result["window_us"] == pytest.approx(24.0, abs=0.01)
    assert result["vout_mean_v"] == pytest.approx(1.2, abs=0.5e-3)
    assert result["ripple_mv"] == pytest.approx(60.0, abs=0.5)
    assert result["pin_uw"] == pytest.approx(10.0, rel=1e-3)
    assert result["efficiency_pct"] == pytest.approx(48.0, rel=1e-3)


def test_window_starts_at_burst_not_at_every_edge():
    edges = np.array([2e-6, 3e-6, 8e-6, 9e-6, 14e-6])
    assert list(regulation.burst_starts(edges)) == [2e-6, 8e-6, 14e-6]


def test_rising_not_falling_edge():
    time = np.arange(0, 4e-6, STEP)
    clock = burst_clock(time, [1e-6], pulses=1)
    edges = regulation.rising_edges(time, clock)
    assert edges == pytest.approx([1e-6], abs=STEP)


def test_continuous_clock_uses_whole_cycles():
    time = np.arange(0, 10.2e-6, STEP)
    clock = burst_clock(time, [0.5e-6], pulses=9)
    start, stop, bursts = regulation.whole_bursts(time, clock)
    assert bursts == 0
    assert (start, stop) == pytest.approx((0.5e-6, 8.5e-6), abs=STEP)


@pytest.mark.parametrize("peak_first", [True, False])
def test_ripple_in_either_order(tmp_path, peak_first):
    time = np.arange(0, 12e-6, STEP)
    clock = burst_clock(time, [1e-6, 7e-6], pulses=1)
    vout = np.full_like(time, 1.2)
    high, low = (3e-6, 5e-6) if peak_first else (5e-6, 3e-6)
    vout[np.abs(time - high) < STEP] = 1.25
    vout[np.abs(time - low) < STEP] = 1.17
    path = tmp_path / "regulation.txt"
    write(path, time, vout, clock, np.full_like(time, 1e-5), np.zeros_like(time))
    assert regulation.figures(regulation.read_waveforms(path))["ripple_mv"] == pytest.approx(80.0, abs=0.1)


def test_repeated_breakpoint_kept_once(sawtooth, tmp_path):
    lines = sawtooth.read_text().splitlines()
    doubled = tmp_path / "doubled.txt"
    doubled.write_text("\n".join(lines[:100] + [lines[99]] + lines[100:]) + "\n")
    once = regulation.figures(regulation.read_waveforms(sawtooth))
    twice = regulation.figures(regulation.read_waveforms(doubled))
    assert twice["vout_mean_v"] == pytest.approx(once["vout_mean_v"], abs=1e-9)


def test_one_burst_fails(tmp_path):
    time = np.arange(0, 12e-6, STEP)
    clock = burst_clock(time, [1e-6], pulses=1)
    path = tmp_path / "regulation.txt"
    write(path, time, np.full_like(time, 1.2), clock, np.full_like(time, 1e-5), np.zeros_like(time))
    with pytest.raises(regulation.FigureError):
        regulation.figures(regulation.read_waveforms(path))


@pytest.mark.parametrize("case", ["garbled_value.txt", "missing_clock.txt", "short_row.txt",
                                  "backwards_time.txt", "absent.txt"])
def test_bad_input_fails(case, capsys):
    assert regulation.main([str(CASES / case)]) == 1
    assert "=" not in capsys.readouterr().out


def test_after_drops_the_settling(sawtooth, capsys):
    """From 9 us the window runs from the burst at 14 us to the one at 26 us."""
    assert regulation.main([str(sawtooth), "--after", "9e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["window_us"]) == pytest.approx(12.0, abs=0.01)
    assert int(printed["bursts"]) == 2
    assert float(printed["vout_mean_v"]) == pytest.approx(1.2, abs=0.5e-3)


def test_after_the_data_fails(sawtooth, capsys):
    assert regulation.main([str(sawtooth), "--after", "40e-6"]) == 1
    assert "=" not in capsys.readouterr().out
