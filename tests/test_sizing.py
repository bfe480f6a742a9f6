import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import charge_pump as pump  # noqa: E402
import kit_data  # noqa: E402
import pv_cell as cell  # noqa: E402
import sizing  # noqa: E402
from skip_loop import LoopTiming, event_order, ripple_and_mean, skip_mode_run  # noqa: E402

LATE = LoopTiming(period=1e-6, sample_time=0.9e-6, landing_delay=0.0, periods=3000, settle=300)
EARLY = LoopTiming(period=1e-6, sample_time=0.5e-6, landing_delay=0.0, periods=3000, settle=300)


# EQUATIONS


def test_pump_current_by_hand():
    # 2 x 1 MHz x 10 pF x (4 x 0.5 - 1.2) / 3
    assert pump.pump_current(3, 1e6, 10e-12, 0.5, 1.2) == pytest.approx(5.3333e-6, rel=1e-4)


def test_stage_capacitance_by_hand():
    # 6 uA shared by two branches: 3 uA / 1 MHz x 3 / 0.8 V
    assert pump.stage_capacitance(3, 1e6, 6e-6, 0.5, 1.2) == pytest.approx(11.25e-12, rel=1e-9)


def test_stage_capacitance_is_equation_3_for_one_branch():
    total = 3 * pump.stage_capacitance(3, 1e6, 5e-6, 0.45, 1.4, branches=1)
    assert total == pytest.approx(5e-6 / 1e6 * 9 / (4 * 0.45 - 1.4), rel=1e-9)


def test_pump_input_current_by_hand():
    # 4 uA x (4 + 0.03 x 9 x 0.5 / 0.8)
    assert pump.pump_input_current(3, 4e-6, 0.5, 1.2, 0.03) == pytest.approx(16.675e-6, rel=1e-9)


def test_pump_input_current_without_bottom_plates_is_n_plus_one_times():
    assert pump.pump_input_current(2, 4e-6, 0.5, 1.2, 0.0) == pytest.approx(12e-6, rel=1e-12)


def test_packet_by_hand():
    # 15.5 / 200 x (2.6 - 1.2) / 3
    assert pump.packet(3, 15.5e-12, 200e-12, 0.65, 1.2) == pytest.approx(36.167e-3, rel=1e-4)


def test_thermal_voltage_at_27_celsius():
    assert cell.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_diode_current_by_hand():
    # 1e-11 A x exp(0.5 / (1.5 x 25.865 mV))
    expected = 1e-11 * math.exp(0.5 / (1.5 * 25.865e-3))
    assert cell.diode_current(0.5, 27.0) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(3.953e-6, rel=1e-3)


def test_saturation_current_falls_when_cold():
    assert cell.saturation_current(27.0) == cell.SATURATION_CURRENT
    assert cell.saturation_current(0.0) < 0.1 * cell.SATURATION_CURRENT
    assert cell.saturation_current(70.0) > 10 * cell.SATURATION_CURRENT


def test_photocurrent_is_diode_plus_pump():
    assert cell.photocurrent_needed(0.5, 27.0, 17e-6) == pytest.approx(
        17e-6 + cell.diode_current(0.5, 27.0), rel=1e-12)


def test_bottom_plate_ratio_by_hand():
    assert kit_data.bottom_plate_ratio(7.136e-18, 1.5e-15) == pytest.approx(4.757e-3, rel=1e-3)


# NODE MODEL


def test_held_output_nodes_and_switches_by_hand():
    vin, vout = 0.65, 1.2
    drop = (4 * vin - vout) / 3
    run = pump.held_output_run(3, 10e-12, vin, vout, 1e6, 30)
    assert run["node_peak"] == pytest.approx([2 * vin, 3 * vin - drop, vout + drop], abs=1e-9)
    assert run["forward_peak"] == pytest.approx([drop, 2 * drop, 2 * drop, drop], abs=1e-9)
    assert run["off_peak"] == pytest.approx([vin, 2 * vin, 2 * vin, vin], abs=1e-9)


def test_held_output_current_matches_equations():
    run = pump.held_output_run(3, 10e-12, 0.5, 1.2, 1e6, 30)
    one_branch = pump.pump_current(3, 1e6, 10e-12, 0.5, 1.2, branches=1)
    assert run["output_current"] == pytest.approx(one_branch, rel=1e-6)
    assert run["input_current"] == pytest.approx(
        pump.pump_input_current(3, one_branch, 0.5, 1.2, 0.0), rel=1e-6)


def test_unloaded_startup_settles_at_open_circuit():
    time, vout = pump.startup(3, 10e-12, 20e-12, 0.5, lambda v: 0.0, 1.0, 3.0, 1e6, 400)
    assert time is None
    assert vout == pytest.approx(2.0, abs=1e-3)


def test_partial_transfers_settle_at_the_same_open_circuit():
    _, vout = pump.startup(3, 10e-12, 20e-12, 0.5, lambda v: 0.0, 0.5, 3.0, 1e6, 2000)
    assert vout == pytest.approx(2.0, abs=1e-3)


def test_startup_slows_as_transfers_shorten():
    def drain(vout):
        return 4.3e-6

    complete, _ = pump.startup(3, 13.5e-12, 180e-12, 0.5, drain, 1.0, 1.155, 1e6, 3000)
    partial, _ = pump.startup(3, 13.5e-12, 180e-12, 0.5, drain, 0.85, 1.155, 1e6, 3000)
    never, settled = pump.startup(3, 13.5e-12, 180e-12, 0.5, drain, 0.6, 1.155, 1e6, 3000)
    assert complete < partial < 200e-6
    assert never is None and settled < 1.155


def test_output_switch_closes_in_the_deliver_phase():
    assert pump.conducting(3, deliver=True) == [False, True, False, True]
    assert pump.conducting(3, deliver=False) == [True, False, True, False]
    assert pump.conducting(2, deliver=True) == [True, False, True]
    assert pump.conducting(2, deliver=False) == [False, True, False]


# LOOP MODEL


def test_sample_in_clk_high_is_refused():
    with pytest.raises(ValueError):
        event_order(LoopTiming(1e-6, 0.3e-6, 0.0, 10, 1))


def test_early_sample_comes_before_the_packet_it_meets():
    names = [name for _, name in event_order(EARLY)]
    assert names == ["A", "sample", "B"]
    assert [name for _, name in event_order(LATE)] == ["A", "B", "sample"]


def test_idle_pump_decays_linearly():
    timing = LoopTiming(period=1e-6, sample_time=0.9e-6, landing_delay=0.0, periods=100, settle=20)
    droop = 4e-6 * 1e-6 / 200e-12
    ripple, mean = skip_mode_run(3, 15e-12, 200e-12, 0.65, 4e-6, 1.2, 4.2, timing)
    assert float(ripple) == pytest.approx(80 * droop, rel=1e-9)
    assert float(mean) == pytest.approx(4.2 - 60 * droop, abs=1e-6)


def test_nearly_unloaded_ripple_is_two_packets():
    c_stage, c_out, vin, threshold = 13.95e-12, 180e-12, 0.65, 1.2
    first = pump.packet(3, c_stage, c_out, vin, threshold)
    second = pump.packet(3, c_stage, c_out, vin, threshold + first)
    ripple, mean = skip_mode_run(3, c_stage, c_out, vin, 0.02e-6, threshold,
                                 threshold - 1e-4, LATE)
    assert float(ripple) == pytest.approx(first + second, abs=0.3e-3)
    assert float(mean) - threshold == pytest.approx(0.5 * (first + second), abs=1e-3)


def test_late_sample_removes_the_third_packet():
    # 15.5 pF at cap bcs, 0.65 V, 4 uA with divider and comparator
    c_stage, c_out, drain = 13.95e-12, 180e-12, 4.257e-6
    step = pump.packet(3, c_stage, c_out, 0.65, 1.2)
    droop = drain * 1e-6 / c_out
    late, _ = ripple_and_mean(3, [c_stage], [c_out], [0.65], [drain], 1.2, LATE, 0.1, 16, 4)
    early, _ = ripple_and_mean(3, [c_stage], [c_out], [0.65], [drain], 1.2, EARLY, 0.1, 16, 4)
    assert late[0] == pytest.approx(2 * step + droop / 2, abs=2e-3)
    assert early[0] == pytest.approx(3 * step + droop / 2, abs=3e-3)


# WORST CASE AND CHOICE


def test_worst_picks_the_largest_in_both_orders():
    low = {"corner": "tt", "ripple": 0.080}
    high = {"corner": "slow_cold", "ripple": 0.090}
    for rows in ([low, high], [high, low]):
        assert sizing.worst(rows, key=lambda row: row["ripple"]) is high
        assert sizing.worst(rows, key=lambda row: row["ripple"], largest=False) is low


def test_choice_maximises_the_smaller_margin_in_both_orders():
    weak = {"c_stage": 13.0, "pump_margin": 0.05, "ripple_margin": 0.40, "starts": True}
    balanced = {"c_stage": 16.0, "pump_margin": 0.28, "ripple_margin": 0.29, "starts": True}
    noisy = {"c_stage": 22.0, "pump_margin": 0.70, "ripple_margin": 0.04, "starts": True}
    for rows in ([weak, balanced, noisy], [noisy, balanced, weak]):
        assert sizing.choose(rows) is balanced


def test_choice_skips_values_outside_the_window():
    stalls = {"c_stage": 16.0, "pump_margin": 0.28, "ripple_margin": 0.29, "starts": False}
    fits = {"c_stage": 14.0, "pump_margin": 0.10, "ripple_margin": 0.35, "starts": True}
    assert sizing.choose([stalls, fits]) is fits
    with pytest.raises(sizing.SizingError):
        sizing.choose([stalls])


def test_current_needed_by_hand():
    # 1.4 x (4 uA + 1.2 V / 21 MOhm + 0.2 uA)
    assert sizing.current_needed(sizing.SLOW) == pytest.approx(5.960e-6, rel=1e-3)


def test_pump_margin_edge_lies_between_12_and_12_5_pf():
    kit = sizing.Kit(7.136e-18, 1.5e-15, {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1})
    assert sizing.pump_margin(12.0e-12, kit) < 0.0 < sizing.pump_margin(12.5e-12, kit)


# KIT DATA


def kit_copy(tmp_path):
    source = kit_data.kit_root()
    for relative in (kit_data.EXTRACT_TECH, kit_data.CAPACITOR_CORNERS):
        target = tmp_path / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / relative, target)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_kit_values():
    kit = sizing.read_kit()
    assert kit.metal5_area_cap == pytest.approx(7.136e-18, rel=1e-6)
    assert kit.mim_density == pytest.approx(1.5e-15, rel=1e-6)
    assert kit.cap_scale == pytest.approx({"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1})
    assert kit.bottom_plate == pytest.approx(4.757e-3, rel=1e-3)


def test_unchanged_copy_reads(tmp_path):
    kit = sizing.read_kit(kit_copy(tmp_path))
    assert kit.bottom_plate == pytest.approx(4.757e-3, rel=1e-3)


TYPICAL_DENSITY = ".LIB cap_typ\n.param cap_carea = 1.5E-15\n"

# The corner variants still hold their own Metal5 lines, which must not stand
# in for a missing nominal one.
BROKEN_KIT = [
    ("EXTRACT_TECH", " defaultareacap     allm5 metal5 7.136\n", "", "allm5 metal5"),
    ("EXTRACT_TECH", "allm5 metal5 7.136\n", "allm5 metal5 7.1.36\n", "cannot parse"),
    ("EXTRACT_TECH", "allm5 metal5 7.136\n", "allm5 metal5 7136\n", "outside"),
    ("CAPACITOR_CORNERS", TYPICAL_DENSITY, ".LIB cap_typ\n", "cap_typ"),
    ("CAPACITOR_CORNERS", TYPICAL_DENSITY, ".LIB cap_typ\n.param cap_carea = 1.5E-1S\n", "cannot parse"),
]


@pytest.mark.parametrize("file, old, new, message", BROKEN_KIT,
                         ids=["missing_metal5", "garbled_metal5", "metal5_unit",
                              "missing_density", "garbled_density"])
def test_broken_kit_fails(tmp_path, file, old, new, message):
    root = kit_copy(tmp_path)
    edit(root / getattr(kit_data, file), old, new)
    with pytest.raises(kit_data.KitDataError, match=message):
        sizing.read_kit(root)


def test_missing_file_fails(tmp_path):
    root = kit_copy(tmp_path)
    (root / kit_data.CAPACITOR_CORNERS).unlink()
    with pytest.raises(kit_data.KitDataError, match="cannot read"):
        sizing.read_kit(root)


def run_script(environment):
    return subprocess.run([sys.executable, str(ROOT / "model" / "sizing.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_script_fails_on_garbled_kit_from_environment(tmp_path):
    root = kit_copy(tmp_path)
    edit(root / kit_data.EXTRACT_TECH, "allm5 metal5 7.136\n", "allm5 metal5 seven\n")
    result = run_script({**os.environ, "PDK_ROOT": str(root)})
    assert result.returncode == 2
    assert "cannot parse" in result.stderr and result.stdout == ""


def test_script_fails_without_kit_root():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_script(environment)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr


def test_script_fails_on_a_kit_that_is_not_there(tmp_path):
    result = run_script({**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 2
    assert "holds no ihp-sg13g2 kit" in result.stderr
