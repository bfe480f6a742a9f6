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


def write(path, time, vout, clock, power_in, power_out, tap=None, blocks=None):
    """A wrdata file of the regulation bench; tap and the block powers are optional columns."""
    columns = list(regulation.COLUMNS)
    values = [time, vout, clock, power_in, power_out]
    if tap is not None:
        columns.append(regulation.TAP)
        values.append(tap)
    for name, power in (blocks or {}).items():
        # each block's meter holds its energy, one volt a nanojoule
        columns.append(regulation.BLOCK_ENERGIES[name])
        values.append(power * time / regulation.ENERGY_SCALE)
    with open(path, "w") as file:
        file.write(" ".join(columns) + "\n")
        for row in zip(*values):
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


# SETTLED START AND BLOCK POWERS

BLOCK_POWERS = {name: 1e-7 * (index + 1) for index, name in enumerate(regulation.BLOCK_POWERS)}


def settled(tmp_path, offset, ratio=0.5, blocks=BLOCK_POWERS):
    """The sawtooth from a held start at 1.2 V, with the tap offset from
    ratio times vout by a known amount from the first burst on."""
    time = np.arange(0, 30e-6 + STEP / 2, STEP)
    starts = [2e-6, 8e-6, 14e-6, 20e-6, 26e-6]
    phase = np.mod(time - 2e-6, 6e-6) / 6e-6
    vout = 1.23 - 0.06 * phase
    vout[time < 2e-6] = 1.2
    tap = ratio * vout + np.where(time >= 2e-6, offset, 0.0)
    clock = burst_clock(time, starts, pulses=2)
    path = tmp_path / "regulation.txt"
    write(path, time, vout, clock, np.full_like(time, 10e-6), np.full_like(time, 4.8e-6), tap, blocks)
    return path


@pytest.mark.parametrize("offset", [0.1e-3, -0.3e-3])
def test_tap_error_is_the_offset_from_the_dc_share(tmp_path, offset):
    waves = regulation.read_waveforms(settled(tmp_path, offset), regulation.REGULATION_COLUMNS)
    result = regulation.regulation_figures(waves, 1e-6)
    assert result["divider_ratio"] == pytest.approx(0.5)
    assert result["tap_error_mv"] == pytest.approx(1e3 * offset, abs=1e-3)
    assert result["vout_mean_v"] == pytest.approx(1.2, abs=0.5e-3)


def test_tap_error_is_the_mean_over_the_window(tmp_path):
    """The window's bursts run from 2 us to 26 us. A tap 0.4 mV off from 2 to
    8 us reads 0.1 mV over them; from 7 us they run from 8 to 26 us and read
    nothing."""
    path = settled(tmp_path, 0.0)
    waves = regulation.read_waveforms(path, regulation.REGULATION_COLUMNS)
    time = waves["time"]
    waves[regulation.TAP] = waves[regulation.TAP] + np.where((time >= 2e-6) & (time < 8e-6), 0.4e-3, 0.0)
    assert regulation.regulation_figures(waves, 1e-6)["tap_error_mv"] == pytest.approx(0.1, abs=2e-3)
    assert regulation.regulation_figures(waves, 7e-6)["tap_error_mv"] == pytest.approx(0.0, abs=2e-3)


def test_block_powers_are_window_means(tmp_path):
    waves = regulation.read_waveforms(settled(tmp_path, 0.0), regulation.REGULATION_COLUMNS)
    result = regulation.regulation_figures(waves, 1e-6)
    for name, power in BLOCK_POWERS.items():
        assert result[f"{name}_uw"] == pytest.approx(1e6 * power, rel=1e-6)


def test_window_opens_at_its_start(tmp_path, capsys):
    """From 9 us the window runs from the burst at 14 us to the one at 26 us."""
    assert regulation.main([str(settled(tmp_path, 0.0)), "--window", "9e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["window_us"]) == pytest.approx(12.0, abs=0.01)
    assert int(printed["bursts"]) == 2
    assert float(printed["vout_mean_v"]) == pytest.approx(1.2, abs=0.5e-3)
    assert float(printed["p_vout_pump_uw"]) == pytest.approx(0.8, rel=1e-3)


def test_start_without_a_held_operating_point_fails(tmp_path):
    waves = regulation.read_waveforms(settled(tmp_path, 0.0), regulation.REGULATION_COLUMNS)
    later = regulation.after(waves, 0.5e-6)
    with pytest.raises(regulation.FigureError, match="operating point"):
        regulation.regulation_figures(later, 1e-6)
    waves["v(vout)"][0] = 0.0
    with pytest.raises(regulation.FigureError, match="not held"):
        regulation.regulation_figures(waves, 1e-6)


def test_missing_block_power_fails(tmp_path, capsys):
    blocks = dict(BLOCK_POWERS)
    del blocks["p_vin_pump"]
    assert regulation.main([str(settled(tmp_path, 0.0, blocks=blocks))]) == 1
    assert "=" not in capsys.readouterr().out


def test_window_after_the_data_fails(tmp_path, capsys):
    assert regulation.main([str(settled(tmp_path, 0.0)), "--window", "40e-6"]) == 1
    assert "=" not in capsys.readouterr().out
