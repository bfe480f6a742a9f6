import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pump.sp"

FIGURES = ["iout_1155_ua", "iout_1000_ua", "pin_1155_uw", "pin_1000_uw", "rout_kohm", "voc_v",
           "drift_1155_pct", "drift_1000_pct", "packet_b_ns"]

RUN = "tran 0.5n 19.5u 0 0.5n"
CELL_VOLTAGE = 0.5
LEVELS = (1.155, 1.0)
STEP_DOWN = 10.5e-6

# Mean current into the held output in each of the bench's windows
WINDOWS = {"early": (0, 6.5e-6), "before_first": (6.5e-6, 8.5e-6), "first": (8.5e-6, 10.5e-6),
           "between": (10.5e-6, 15.5e-6), "before_second": (15.5e-6, 17.5e-6), "second": (17.5e-6, 19.5e-6)}
CURRENTS = {"early": 9e-6, "before_first": 9.96e-6, "first": 10e-6,
            "between": 11e-6, "before_second": 12.036e-6, "second": 12e-6}
SWAPPED = dict(CURRENTS, before_first=11.96e-6, first=12e-6, before_second=10.03e-6, second=10e-6)

# A rising clock edge starts each period. Branch A's packet is a 100 ns
# trapezoid from 20 ns after it, branch B's a 200 ns ramp from 100 ns after
# the falling edge, and the current drops back in 20 ns. ngspice takes no
# breakpoints at these corners here, so the edges are slow enough for steps
# of 0.5 ns to follow them.
RISING = 0.505e-6
FALLING = 1.005e-6
RECTANGLE_DELAY = 20e-9
RECTANGLE_WIDTH = 100e-9
RAMP_DELAY = 100e-9
RAMP_WIDTH = 200e-9
EDGE = 20e-9
PACKET_B_PERIOD = 8    # its falling edge is at 9.005 us


def measurement_block():
    text = BENCH.read_text()
    start = text.index("* MEANS OVER WHOLE PERIODS")
    return text[start:text.index(".endc", start)]


def window(period):
    start = RISING + period * 1e-6
    return next(name for name, (low, high) in WINDOWS.items() if low <= start < high)


def packet_b_ns():
    # Half of the charge arrives on the ramp, where it grows as the square of the time
    half = (RAMP_WIDTH + EDGE) / 4
    return (RAMP_DELAY + (2 * half * RAMP_WIDTH) ** 0.5) * 1e9


def output_current(currents, packet_b=1.0):
    """Both branches' packets, with branch B's at 9.005 us scaled by packet_b."""
    points = [(0.0, 0.0)]
    for period in range(19):
        charge = currents[window(period)] * 0.5e-6

        start = RISING + period * 1e-6 + RECTANGLE_DELAY
        height = charge / RECTANGLE_WIDTH
        points += [(start, 0.0), (start + EDGE, height), (start + RECTANGLE_WIDTH, height),
                   (start + RECTANGLE_WIDTH + EDGE, 0.0)]

        if period == PACKET_B_PERIOD:
            charge *= packet_b
        start = FALLING + period * 1e-6 + RAMP_DELAY
        peak = charge / (RAMP_WIDTH / 2 + EDGE / 2)
        points += [(start, 0.0), (start + RAMP_WIDTH, peak), (start + RAMP_WIDTH + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.12g} {i:.12g}" for t, i in points) + ")"


def output_level(levels):
    first, second = levels
    return f"pwl(0 0 100n {first} {STEP_DOWN:.12g} {first} {STEP_DOWN + 100e-9:.12g} {second})"


def deck(currents=CURRENTS, levels=LEVELS, packet_b=1.0, held="vhold", cell_voltage=True, run=RUN):
    csparam = ".csparam cell_voltage={vdd}" if cell_voltage else ""
    return f"""pump figures test
.param vdd={CELL_VOLTAGE}
.subckt cell_source open vss
vcell open vss {{vdd}}
icell open vss pwl(0 48u 8.4995u 48u 8.5005u 50u 10.4995u 50u 10.5005u 55u 17.4995u 55u 17.5005u 60u)
.ends
xcell vin 0 cell_source
* Current into vout leaves through vhold, as the pump's does in the bench
{held} vout 0 {output_level(levels)}
ipump 0 vout {output_current(currents, packet_b)}
{csparam}
.control
save v(vout) i(vhold) i(v.xcell.vcell)
{run}
{measurement_block()}
.endc
.end
"""


def run(tmp_path, text):
    path = tmp_path / "pump.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    printed = dict(re.findall(r"^(\w+) = (.*)$", result.stdout, re.M))
    return result.returncode, {name: value for name, value in printed.items() if name in FIGURES}


def figures_of(tmp_path, text):
    code, printed = run(tmp_path, text)
    assert code == 0
    assert set(printed) == set(FIGURES)
    return {name: float(value) for name, value in printed.items()}


def test_known_figures(tmp_path):
    figures = figures_of(tmp_path, deck())
    assert figures["iout_1155_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["iout_1000_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["pin_1155_uw"] == pytest.approx(25.0, rel=1e-3)
    assert figures["pin_1000_uw"] == pytest.approx(30.0, rel=1e-3)
    assert figures["rout_kohm"] == pytest.approx(77.5, rel=2e-3)
    assert figures["voc_v"] == pytest.approx(1.93, rel=2e-3)
    assert figures["drift_1155_pct"] == pytest.approx(0.4, abs=0.02)
    assert figures["drift_1000_pct"] == pytest.approx(-0.3, abs=0.02)
    assert figures["packet_b_ns"] == pytest.approx(packet_b_ns(), abs=0.5)
    assert figures["packet_b_ns"] == pytest.approx(248.3, abs=0.5)    # branch A's packet would give 80


def test_voc_lies_on_the_line_through_both_levels(tmp_path):
    figures = figures_of(tmp_path, deck())
    second_level = figures["voc_v"] - figures["iout_1000_ua"] * 1e-6 * figures["rout_kohm"] * 1e3
    assert second_level == pytest.approx(1.0, abs=2e-3)


def test_rout_sign_follows_the_currents(tmp_path):
    figures = figures_of(tmp_path, deck(currents=SWAPPED))
    assert figures["rout_kohm"] == pytest.approx(-77.5, rel=2e-3)
    assert figures["voc_v"] == pytest.approx(1.155 - 12e-6 * 77.5e3, abs=2e-3)


def test_levels_in_the_other_order(tmp_path):
    figures = figures_of(tmp_path, deck(currents=SWAPPED, levels=LEVELS[::-1]))
    assert figures["rout_kohm"] == pytest.approx(77.5, rel=2e-3)
    assert figures["voc_v"] == pytest.approx(1.93, rel=2e-3)


BAD_INPUTS = {
    "second_window_past_the_run": {"run": RUN.replace("19.5u", "12u")},
    "run_ends_early": {"run": RUN.replace("19.5u", "19u")},
    "first_window_before_the_run": {"run": RUN.replace("19.5u 0", "19.5u 7u")},
    "no_packet_b": {"packet_b": 0.0},
    "packet_b_reversed": {"packet_b": -1.0},
    "equal_currents": {"currents": dict(CURRENTS, before_first=11e-6, first=11e-6, before_second=11e-6,
                                        second=11e-6)},
    "unsettled_first_level": {"currents": dict(CURRENTS, before_first=9.8e-6)},
    "unsettled_second_level": {"currents": dict(CURRENTS, before_second=12.3e-6)},
    "no_output_current": {"currents": dict.fromkeys(CURRENTS, 0.0)},
    "no_held_source": {"held": "vheld"},
    "no_cell_voltage": {"cell_voltage": False},
}


@pytest.mark.parametrize("change", BAD_INPUTS.values(), ids=list(BAD_INPUTS))
def test_bad_input_fails(tmp_path, change):
    code, printed = run(tmp_path, deck(**change))
    assert code != 0
    assert printed == {}
