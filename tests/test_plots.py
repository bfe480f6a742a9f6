import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"


@pytest.mark.parametrize("text, value", [("4u", 4e-6), ("0.55", 0.55), ("0", 0.0), ("1.5e-3", 1.5e-3),
                                          ("20n", 20e-9)])
def test_quantity_reads_folder_names(text, value):
    assert math.isclose(plots.quantity(text), value)


@pytest.mark.parametrize("text", ["4x", "", "u4", "0.5 V"])
def test_quantity_refuses_other_words(text):
    with pytest.raises(plots.PlotError):
        plots.quantity(text)


def test_printed_figures_reads_each_name():
    values = plots.printed_figures(CASES / "post.log", ["vout_mean_v", "ripple_mv"])
    assert values == {"vout_mean_v": 1.20266, "ripple_mv": 76.01}


def test_printed_figures_fails_on_garbled_missing_or_absent_input(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.printed_figures(CASES / "garbled_post.log", ["vout_mean_v"])
    with pytest.raises(plots.PlotError, match="efficiency_pct"):
        plots.printed_figures(CASES / "post.log", ["efficiency_pct"])
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.printed_figures(tmp_path / "post.log", ["ripple_mv"])


def test_stop_time_reads_the_failed_step(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "stopped.log").read_text())
    assert plots.stop_time(tmp_path) == pytest.approx(53.3e-6)
    (tmp_path / "run.log").write_text("No. of Data Rows : 22001\n")
    assert plots.stop_time(tmp_path) is None


def test_shown_bursts_starts_after_the_given_time():
    # pclk pulses in periods 0 to 1, 4 to 5 and 8 to 9 and from 12 on, so
    # bursts start at 0, 4, 8 and 12 us
    time = np.arange(0, 16e-6, 10e-9)
    period = np.floor(time / 1e-6).astype(int)
    enabled = (period % 4 < 2) | (period >= 12)
    clock = np.where(enabled & ((time % 1e-6) < 0.5e-6), 0.55, 0.0)
    assert plots.shown_bursts(time, clock, after=3e-6, count=2) == pytest.approx((4e-6, 12e-6), abs=20e-9)
    with pytest.raises(plots.PlotError):
        plots.shown_bursts(time, clock, after=3e-6, count=3)
