import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "divider.sp"

PERIOD = 1e-6
STROBE_DELAY = 0.3e-6    # strobe rise after the period starts
STROBE_WIDTH = 0.2e-6
EDGE = 10e-9
KICK = 3e-9              # vdiv moves this long into the strobe edge, past its tenth and before its half
HIGH = 0.6

def residual_block():
    text = BENCH.read_text()
    start = text.index("* RESIDUAL")
    return text[start:text.index(".endc", start)]


def vdiv_source(lows):
    """vdiv at HIGH, falling to lows[k] while the strobe of period k is high."""
    points = [(0.0, HIGH)]
    for k, low in enumerate(lows):
        rise = k * PERIOD + STROBE_DELAY + KICK
        fall = rise + STROBE_WIDTH
        points += [(rise, HIGH), (rise + 1e-9, low), (fall, low), (fall + 1e-9, HIGH)]
    return "pwl(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


def deck(lows, strobe=True):
    if strobe:
        pulse = f"pulse(0 1.2 {STROBE_DELAY} {EDGE} {EDGE} {STROBE_WIDTH - EDGE} {PERIOD})"
    else:
        pulse = "0"
    return f"""residual test
.subckt comparator_stand_in strobe_out
vstrobe strobe 0 {pulse}
rstrobe strobe strobe_out 1
.ends
xcomparator out comparator_stand_in
vout vout 0 1.2
vdivider vdiv 0 {vdiv_source(lows)}
.control
save v(vdiv) v(vout) v(xcomparator.strobe)
op
let vdiv_op = v(vdiv)
set vdiv_op = "$&vdiv_op"
tran 1n 10u 0 1n
{residual_block()}
.endc
.end
"""


def run(tmp_path, text):
    path = tmp_path / "residual.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(residual_mv|drift_mv) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def expected_residual(low):
    # vdiv at the strobe is HIGH; the period before held low for the strobe's width
    share = STROBE_WIDTH / PERIOD
    return (HIGH - (HIGH * (1 - share) + low * share)) * 1e3


def test_known_residual(tmp_path):
    code, figures = run(tmp_path, deck([0.59] * 10))
    assert code == 0
    assert figures["residual_mv"] == pytest.approx(expected_residual(0.59), rel=0.02)
    assert figures["residual_mv"] == pytest.approx(2.0, rel=0.02)
    assert figures["drift_mv"] == pytest.approx(-2.0, rel=0.02)


def test_sign_follows_the_kick(tmp_path):
    code, figures = run(tmp_path, deck([0.61] * 10))
    assert code == 0
    assert figures["residual_mv"] == pytest.approx(-2.0, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_period_in_both_orders(tmp_path, order):
    # The strobes after 5 us take their means over periods 5 to 8.
    middle = [0.595, 0.586, 0.615, 0.590]
    lows = [0.6] * 5 + middle[::order] + [0.6]
    code, figures = run(tmp_path, deck(lows))
    assert code == 0
    assert figures["residual_mv"] == pytest.approx(-3.0, rel=0.02)


def test_missing_strobe_fails(tmp_path):
    code, figures = run(tmp_path, deck([0.59] * 10, strobe=False))
    assert code != 0
    assert "residual_mv" not in figures


def test_too_few_periods_fails(tmp_path):
    text = deck([0.59] * 10).replace("tran 1n 10u 0 1n", "tran 1n 8u 0 1n")
    code, figures = run(tmp_path, text)
    assert code != 0
    assert "residual_mv" not in figures
