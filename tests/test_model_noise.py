import math
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise  # noqa: E402
from spice import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
BOLTZMANN = 1.380649e-23


def spectrum(density, start=1e3, stop=1e10, points=20):
    frequencies = np.logspace(math.log10(start), math.log10(stop),
                              round(points * math.log10(stop / start)) + 1)
    return SimpleNamespace(frequencies=frequencies, input_density=density(frequencies))


def stage_lines(stage):
    return stage.text.splitlines()[1:-1]


# INTEGRATION

def test_white_density_integrates_to_its_rms():
    white = spectrum(lambda f: np.full_like(f, 10e-9))
    assert noise.integrated_noise(white, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3),
                                                               rel=1e-9)
    assert noise.integrated_noise(white, 3.3e8, low=2.5e3) == pytest.approx(
        10e-9 * math.sqrt(3.3e8 - 2.5e3), rel=1e-9)


def test_density_with_flicker_part_gives_analytic_rms():
    floor, corner = 8e-9, 2e6
    flicker = spectrum(lambda f: floor * np.sqrt(1 + corner / f))
    low, high = 1e3, 1 / (2 * 1.5e-9)
    exact = floor * math.sqrt(high - low + corner * math.log(high / low))
    assert noise.integrated_noise(flicker, high, low=low) == pytest.approx(exact, rel=2e-3)

    pure = spectrum(lambda f: 1e-6 / np.sqrt(f))
    assert noise.integrated_noise(pure, 1e8) == pytest.approx(1e-6 * math.sqrt(math.log(1e5)),
                                                              rel=1e-9)


def test_band_outside_spectrum_raises():
    white = spectrum(lambda f: np.full_like(f, 10e-9), stop=1e9)
    with pytest.raises(ValueError):
        noise.integrated_noise(white, 2e9)
    with pytest.raises(ValueError):
        noise.integrated_noise(white, 1e8, low=100.0)
    with pytest.raises(ValueError):
        noise.integrated_noise(white, 1e3, low=1e3)


# INPUT STAGE

def test_input_stage_finds_pair_tail_and_reference_capacitors():
    stage = noise.input_stage((CASES / "cells.spice").read_text())
    assert stage.pair_div == ("X3", "X4")
    assert stage.pair_ref == ("X6", "X7")
    assert stage.tail == ("X9", "X10")
    assert stage.reference_capacitors == ("X2", "X5", "X8", "X11")
    assert stage.text.splitlines()[0] == ".subckt input_stage vdiv vref drain_div drain_ref strobe vss"
    names = [line.split()[0] for line in stage_lines(stage)]
    for dropped in ("X1", "X12", "X13", "X14", "X15", "X16", "X17", "Cw4", "Cw7", "Rfloat0"):
        assert dropped not in names


def test_input_stage_keeps_wiring_among_kept_nets_and_grounds_the_rest():
    stage = noise.input_stage((CASES / "cells.spice").read_text())
    wiring = {line.split()[0]: line.split()[1:] for line in stage_lines(stage)
              if line.startswith("C")}
    assert wiring == {
        "Cw0": ["drain_div", "drain_ref", "1.2e-15"],
        "Cw1": ["drain_div", "vss", "9.9e-16"],
        "Cw2": ["drain_div", "tail", "1.2e-15"],
        "Cw3": ["drain_ref", "vss", "9.7e-16"],
        "Cw5": ["strobe", "tail", "0.8f"],
        "Cw6": ["vdiv", "vss", "3.9e-16"],
        "Cw8": ["vref", "vss", "4.3e-16"],
    }
    assert stage.wiring_capacitors == 7


def test_input_stage_without_tail_fails():
    with pytest.raises(SimulationError, match="no tail"):
        noise.input_stage((CASES / "no_tail.spice").read_text())


def test_input_stage_with_three_pair_units_fails():
    with pytest.raises(SimulationError, match="3 input devices on vdiv"):
        noise.input_stage((CASES / "three_pair_units.spice").read_text())


def test_input_stage_without_comparator_or_with_garbled_capacitor_fails():
    text = (CASES / "cells.spice").read_text()
    with pytest.raises(SimulationError, match="no subcircuit"):
        noise.input_stage(text.replace("tsk_comparator", "other_block"))
    with pytest.raises(SimulationError, match="capacitor line"):
        noise.input_stage(text.replace("Cw6 vdiv vss 3.9e-16", "Cw6 vdiv vss f3.9"))
    with pytest.raises(SimulationError, match="capacitor line"):
        noise.input_stage(text.replace("Cw6 vdiv vss 3.9e-16", "Cw6 vdiv vss"))


# NGSPICE OUTPUT

def test_spectrum_file_is_read():
    frequencies, columns = noise.read_spectrum(CASES / "spectrum.txt",
                                               ["inoise_spectrum", "onoise_spectrum"])
    assert list(frequencies) == [1e3, 1e4, 1e5]
    assert columns["inoise_spectrum"][0] == 3.2132210281e-07
    assert columns["onoise_spectrum"][2] == 2.3e-11


@pytest.mark.parametrize("name", ["garbled_value.txt", "missing_value.txt", "not_a_number.txt",
                                  "no_such_file.txt"])
def test_bad_spectrum_file_fails(name):
    with pytest.raises(SimulationError):
        noise.read_spectrum(CASES / name, ["inoise_spectrum", "onoise_spectrum"])


def test_spectrum_with_other_columns_fails():
    with pytest.raises(SimulationError, match="columns"):
        noise.read_spectrum(CASES / "spectrum.txt", ["onoise_spectrum", "inoise_spectrum"])


def test_aborted_noise_run_fails():
    with pytest.raises(SimulationError, match="no AC value"):
        noise.check_log((CASES / "aborted.log").read_text(), "aborted.log")


def test_header_temperature():
    assert noise.header_temperature(".lib x mos_tt\n.temp 70\n.param vdd=0.5\n") == 70.0
    with pytest.raises(SimulationError):
        noise.header_temperature(".lib x mos_tt\n")
    with pytest.raises(SimulationError):
        noise.header_temperature(".temp hot\n")


def test_sampling_state_needs_conducting_saturated_pair():
    stage = noise.input_stage((CASES / "cells.spice").read_text())
    point = {"v_rail": 1.2, "v_tail": 0.05}
    good = {"ids": 3.8e-5, "vdss": 0.28, "vth": 0.23, "gm": 2.2e-4}
    devices = {name: dict(good) for name in stage.pair_div + stage.pair_ref}
    noise.sampling_state(point, devices, stage)
    devices["X7"]["ids"] = 1e-9
    with pytest.raises(SimulationError, match="X7 carries"):
        noise.sampling_state(point, devices, stage)
    devices["X7"] = dict(good, vdss=1.3)
    with pytest.raises(SimulationError, match="X7 is not saturated"):
        noise.sampling_state(point, devices, stage)


# RUN

def test_noise_run_on_small_cells_file(tmp_path, monkeypatch):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models under {kit}"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    models = kit / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n"
                      f".lib {models}/cornerRES.lib res_typ\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n"
                      ".temp 27\n.param vdd=0.55\n.param vrail=1.2\n")

    result = noise.comparator_noise(header, CASES / "cells.spice", tmp_path / "run")

    # the divider's own thermal noise at 1 kHz, its tap at half the rail
    assert result.operating_point["v_tap_quiet"] == pytest.approx(0.6, abs=1e-3)
    assert 0.9 < result.rhigh_ratio < 1.1
    assert result.tap_expected == pytest.approx(
        math.sqrt(4 * BOLTZMANN * 300.15 * 1e6), rel=0.05)

    # equal sides, the differential gain and the pair's thermal floor
    current_div, current_ref = result.drain_currents
    assert current_div > 1e-6
    assert current_div == pytest.approx(current_ref, rel=0.02)
    gm_side = sum(result.pair_devices[name]["gm"] for name in ("X3", "X4"))
    gain = (noise.density_at(result.frequencies, result.output_density, 1e3)
            / noise.density_at(result.frequencies, result.input_density, 1e3))
    assert gain == pytest.approx(gm_side, rel=0.03)
    floor = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * (2 / 3) / gm_side)
    at_100mhz = noise.density_at(result.frequencies, result.input_density, 1e8)
    assert 0.8 < at_100mhz / floor < 1.6

    assert result.frequencies[0] == pytest.approx(1e3)
    assert result.frequencies[-1] == pytest.approx(1e10)
    assert len(result.frequencies) >= 7 * 20


def test_rhigh_check_against_thermal_noise_of_tap():
    point = {"v_top_quiet": 1.2, "i_quiet": 75e-9, "v_tap_quiet": 0.3}
    thevenin = 0.25 * 0.75 * 16e6
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * thevenin)
    frequencies = np.logspace(1, 6, 101)
    ratio, measured, expected = noise.rhigh_check(point, frequencies,
                                                  np.full_like(frequencies, thermal), 27.0)
    assert expected == pytest.approx(thermal, rel=1e-9)
    assert ratio == pytest.approx(1.0, rel=1e-9)
    ratio, _, _ = noise.rhigh_check(point, frequencies, np.full_like(frequencies, thermal), 70.0)
    assert ratio == pytest.approx(math.sqrt(300.15 / 343.15), rel=1e-9)
    with pytest.raises(SimulationError, match="silent"):
        noise.rhigh_check(point, frequencies, np.full_like(frequencies, 0.3 * thermal), 27.0)
