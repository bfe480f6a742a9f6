import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import startup  # noqa: E402
from test_regulation_figures import STEP, burst_clock, write  # noqa: E402

CASES = Path(__file__).parent / "cases" / "startup"


def start_then_sawtooth(path, rise_rate=0.05e6):
    """vout rises at 50 mV/us from zero, so it crosses 1.155 V at 23.1 us;
    from 30 us bursts every 6 us give a sawtooth between 1.23 and 1.17 V."""
    time = np.arange(0, 70e-6 + STEP / 2, STEP)
    vout = np.minimum(rise_rate * time, 1.2)
    starts = [30e-6 + 6e-6 * k for k in range(7)]
    late = time >= 30e-6
    vout[late] = 1.23 - 0.06 * np.mod(time[late] - 30e-6, 6e-6) / 6e-6
    clock = burst_clock(time, [1e-6 * k for k in range(1, 30)] + starts, pulses=1)
    write(path, time, vout, clock, np.full_like(time, 10e-6), np.full_like(time, 4.8e-6))
    return path


def test_known_start(tmp_path):
    result = startup.startup_figures(startup.read_waveforms(start_then_sawtooth(tmp_path / "startup.txt")))
    assert result["t_reg_us"] == pytest.approx(23.1, abs=0.01)
    assert result["vout_mean_v"] == pytest.approx(1.2, abs=1e-3)
    assert result["ripple_mv"] == pytest.approx(60.0, abs=0.5)


def test_crossing_is_rising_and_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([1.3, 1.0, 1.1, 1.2, 1.0])
    with pytest.raises(startup.FigureError):
        startup.crossing_time(time, value, 1.155)
    assert startup.crossing_time(time[1:], value[1:], 1.155) == pytest.approx(2.55)


def test_main_prints_figures(tmp_path, capsys):
    assert startup.main([str(start_then_sawtooth(tmp_path / "startup.txt"))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_reg_us"]) == pytest.approx(23.1, abs=0.01)


@pytest.mark.parametrize("case", ["never_reaches.txt", "short_row.txt", "absent.txt"])
def test_bad_input_fails(case, capsys):
    assert startup.main([str(CASES / case)]) == 1
    assert "=" not in capsys.readouterr().out


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 2


def slow_rise(path, length):
    """vout rises at 5 mV/us from zero and never reaches 1.155 V."""
    time = np.arange(0, length + 1e-8, 10e-9)
    vout = 0.005e6 * time
    clock = burst_clock(time, [1e-6 * k for k in range(1, int(length * 1e6))], pulses=1)
    write(path, time, vout, clock, np.full_like(time, 10e-6), np.full_like(time, 1e-6))
    return path


def test_miss_reports_length_and_highest_output(tmp_path, capsys):
    assert startup.main([str(slow_rise(tmp_path / "startup.txt", 205e-6))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_reg_us"]) == pytest.approx(205.0, abs=0.01)
    assert float(printed["vout_max_v"]) == pytest.approx(1.025, abs=1e-3)
    assert "vout_mean_v" not in printed


def test_miss_before_the_limit_fails(tmp_path, capsys):
    assert startup.main([str(slow_rise(tmp_path / "startup.txt", 150e-6))]) == 1
    assert "=" not in capsys.readouterr().out
