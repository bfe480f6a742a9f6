import argparse
import os
import subprocess
import sys

import numpy as np

import blocks
import loop
import noise as comparator_noise
import spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import regulation  # noqa: E402

VIN_GRID = (0.5, 0.55, 0.6, 0.65)
LOAD_GRID = (0.0, 1e-6, 2e-6, 3e-6, 4e-6)
STEP_HOLD = 2e-3  # each level of the long load steps
WHOLE_CELLS = ("tsk_pump", "tsk_clockgen", "tsk_drivers", "tsk_comparator", "tsk_divider")
NOISE_LOW = 1e3
LAW_LEVEL = 1.2  # where the charge-pump law is checked against the pump's own line
OXIDE_STOP = 28.5e-6  # the regulation deck runs at least 1 us longer


# NOISE
# The input stage of this run's comparator, integrated up to 1/(2 t) with t
# its decision time.

def noise_figures(sources, decision_time):
    bandwidth = 0.5 / decision_time
    folder = sources.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(sources.header)
    (folder / "cells.spice").write_text(spice.subcircuits(sources.cells, blocks.COMPARATOR_CELLS))
    result = comparator_noise.comparator_noise(folder / "header.spice", folder / "cells.spice", folder)
    return {"input_noise_uv": 1e6 * comparator_noise.integrated_noise(result, bandwidth, NOISE_LOW),
            "noise_bandwidth_mhz": 1e-6 * bandwidth,
            "rhigh_noise_ratio": result.rhigh_ratio}


# MODEL

def build(sources, vdd, sampled):
    """The loop at this run's corner and sample, from this run's own block runs.

    Each deck draws its own mismatch, so the tap's DC ratio comes from the
    comparator's deck, which also gives the offset, and the tap's deck adds
    only its lag and time constant.
    """
    rail, rail_values = blocks.rail(sources, vdd)
    tap_run, tap_values = blocks.tap(sources)
    level = loop.REFERENCE / tap_run.ratio
    bare, comparator_values = blocks.comparator(sources, 0.0, level)
    noise = noise_figures(sources, comparator_values["t_decide_ns"] * 1e-9)
    comparator = loop.Comparator(bare.offset, bare.strobe_delay, bare.supply_current,
                                 noise["input_noise_uv"] * 1e-6)
    ratio = comparator_values["divider_ratio"]
    tap = loop.Tap(ratio=ratio, step_ratio=ratio + tap_run.lag, time_constant=tap_run.time_constant)
    pump = blocks.sampled_pump(sources, vdd) if sampled else blocks.pump(sources, vdd)
    model = loop.Loop(pump=pump, rail=rail, comparator=comparator, tap=tap)
    return model, dict(rail_values, **tap_values, **comparator_values, **noise)


def law_errors(sources, model, vdd):
    """The charge-pump law's current at LAW_LEVEL against the pump's own line
    at each end of the input range, in per cent."""
    errors = {}
    for vin in (VIN_GRID[0], VIN_GRID[-1]):
        if abs(vin - vdd) < 1e-9:
            continue
        (v_low, v_high), (i_low, i_high) = blocks.pump_line(sources, vin)
        own = i_low + (i_high - i_low) * (LAW_LEVEL - v_low) / (v_high - v_low)
        errors[f"pump_law_error_pct_{round(vin * 100)}"] = 100 * (model.pump.current(LAW_LEVEL, vin) / own - 1)
    return errors


# WHOLE CIRCUIT
# The regulation bench and the model's agreement each run the regulation
# deck in a folder of their own.

def hold_level(vin, load):
    """The level at which the regulation deck holds vout until its first edge.

    The tap follows a later change of vout by about 2.5 % less than its DC
    share and recovers in 16 to 33 us, so the level is put within about 10 mV
    of the mean that the loop model gives at this vin and load.
    """
    return 1.203 + 0.1 * (vin - 0.5) - 5.5e3 * load


def whole_circuit(sources):
    """The regulation deck at this run's corner, vin and load; its folder."""
    vdd = float(spice.environment("SIGNOFF_VDD"))
    level = hold_level(vdd, spice_value(spice.environment("SIGNOFF_ILOAD")))
    blocks.block_run(sources, "regulation", WHOLE_CELLS, blocks.BENCHES / "regulation.sp",
                     parameters={"hold_level": f"{level:.6g}"},
                     replacements={"$PUMP_LEVELS": blocks.initial_levels(sources.cells, vdd, level,
                                                                         "xdut.xpump")})
    return sources.folder / "regulation"


def whole_circuit_figures(sources):
    waves = regulation.read_waveforms(whole_circuit(sources) / "regulation.txt",
                                      regulation.REGULATION_COLUMNS)
    return regulation.regulation_figures(waves, regulation.WINDOW_START)


def run_regulation():
    """The regulation bench: the deck, then its figures and the oxide and well figures."""
    sources = blocks.Sources.from_environment()
    folder = whole_circuit(sources)
    log = (folder / "run.log").read_text()
    print(f"start_peak_v = {spice.figures(log, ('start_peak_v',), 'regulation')['start_peak_v']:.6g}")
    if regulation.main([str(folder / "regulation.txt")]) != 0:
        raise spice.SimulationError("the regulation figures could not be read")
    oxide = subprocess.run([sys.executable, str(spice.ROOT / "benches" / "oxide.py"),
                            "--start", f"{regulation.WINDOW_START:g}", "--stop", f"{OXIDE_STOP:g}",
                            "--junctions"],
                           env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    print(oxide.stdout, end="")
    if oxide.returncode != 0:
        raise spice.SimulationError(f"oxide: {oxide.stderr.strip()}")


def run_model(seed):
    sources = blocks.Sources.from_environment()
    vdd = float(spice.environment("SIGNOFF_VDD"))
    model, values = build(sources, vdd, sampled=seed != 0)
    vin, load = (grid.ravel() for grid in np.meshgrid(VIN_GRID, LOAD_GRID, indexing="ij"))
    points = loop.operating_points(model, vin, load, seed=seed)

    print("Every figure below comes from the loop model, fed by block simulations of this run:")
    print("each block's netlist as signoff gives it, extracted where its configuration names a layout.")
    print("The noise is an estimate from .noise of the comparator's input stage.")
    figures = {
        "vout_low_v": points.mean.min(),
        "vout_high_v": points.mean.max(),
        "ripple_max_mv": 1e3 * points.ripple.max(),
        "rail_peak_v": points.peak.max(),
        "threshold_v": model.threshold,
        "offset_mv": values["offset_mv"],
        "divider_ratio": values["divider_ratio"],
        "tap_ratio": model.tap.ratio,
        "tap_step_ratio": model.tap.step_ratio,
        "tap_tau_us": model.tap.time_constant * 1e6,
        "input_noise_uv": values["input_noise_uv"],
        "rhigh_noise_ratio": values["rhigh_noise_ratio"],
        "c_rail_pf": model.rail.capacitance * 1e12,
        "pump_rout_kohm": model.pump.output_resistance * 1e-3,
        "pump_voc_v": model.pump.open_circuit_voltage,
        "pump_rested_a": model.pump.rested[0],
        "pump_rested_b": model.pump.rested[1],
    }
    for k in range(vin.size):
        where = f"{round(vin[k] * 100)}_{round(load[k] * 1e6)}ua"
        figures[f"mean_v_{where}"] = points.mean[k]
        figures[f"ripple_mv_{where}"] = 1e3 * points.ripple[k]

    if seed == 0:
        steps = loop.load_steps(model, vdd, LOAD_GRID[0], LOAD_GRID[-1], STEP_HOLD)
        figures["step_mean_light_v"] = steps.base.mean
        figures["step_mean_heavy_v"] = steps.heavy.mean
        figures["step_lowest_v"] = steps.lowest
        figures["step_highest_v"] = steps.highest
        figures["step_heavy_undershoot_mv"] = 1e3 * steps.heavy.excursion
        figures["step_heavy_recovery_us"] = 1e6 * steps.heavy.recovery
        figures["step_light_overshoot_mv"] = 1e3 * steps.light.excursion
        figures["step_light_recovery_us"] = 1e6 * steps.light.recovery

    load_name = os.environ.get("SIGNOFF_ILOAD")
    if load_name is not None and seed == 0:
        iload = spice_value(load_name)
        own = loop.operating_points(model, [vdd], [iload], seed=seed)
        figures.update(law_errors(sources, model, vdd))
        whole = whole_circuit_figures(sources)
        difference = 1e3 * (own.mean[0] - whole["vout_mean_v"])
        print("agreement_mv compares the model with this run's own whole-circuit run of the same netlists.")
        figures["model_mean_v"] = own.mean[0]
        figures["model_ripple_mv"] = 1e3 * own.ripple[0]
        figures["model_window_ripple_mv"] = 1e3 * loop.window_ripple(
            model, vdd, iload, max(1, round(whole["window_us"] * 1e-6 / model.period)), seed=seed)
        figures["transistor_mean_v"] = whole["vout_mean_v"]
        figures["transistor_ripple_mv"] = whole["ripple_mv"]
        figures["transistor_tap_error_mv"] = whole["tap_error_mv"]
        figures["model_minus_transistors_mv"] = difference
        figures["agreement_mv"] = abs(difference)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def spice_value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    word = word.strip().lower()
    if word and word[-1] in scale:
        return float(word[:-1]) * scale[word[-1]]
    return float(word)


def main(argv=None):
    # Sign-off's start-up runs, decks of normal priority, then keep their
    # cores while this command shares the rest.
    os.nice(5)
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model", "regulation"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "regulation":
            run_regulation()
        else:
            seed = os.environ.get("SIGNOFF_SEED")
            run_model(int(seed) if seed else 0)
    except (spice.SimulationError, loop.ModelError, regulation.FigureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
