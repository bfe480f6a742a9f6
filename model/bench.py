import argparse
import os
import subprocess
import sys
from pathlib import Path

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
WINDOW_START = 50e-6  # 9.5 us after the first clock edge of the settled start
WINDOW_STOP = 80e-6
NOISE_LOW = 1e3


# NOISE
# The input stage at the corner without mismatch, integrated up to 1/(2 t)
# with t the nominal comparator's decision time.

def noise_figures(sources):
    header = sources.nominal()
    nominal = spice.figures(blocks.comparator_log(sources, header), blocks.COMPARATOR_FIGURES,
                            "nominal comparator")
    bandwidth = 0.5 / (nominal["t_decide_ns"] * 1e-9)
    cells = spice.subcircuits(sources.cells, blocks.COMPARATOR_CELLS)

    def compute(folder):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(cells)
        result = comparator_noise.comparator_noise(folder / "header.spice", folder / "cells.spice",
                                                   folder)
        rms = comparator_noise.integrated_noise(result, bandwidth, NOISE_LOW)
        return (f"input_noise_uv = {rms * 1e6:.6g}\nnoise_bandwidth_mhz = {bandwidth * 1e-6:.6g}\n"
                f"rhigh_noise_ratio = {result.rhigh_ratio:.6g}\n")

    log, _ = spice.shared(sources.shared, "noise",
                          [header, cells, comparator_noise.BENCH.read_text(), f"{bandwidth:.9g}"],
                          compute)
    return spice.figures(log, ("input_noise_uv", "noise_bandwidth_mhz", "rhigh_noise_ratio"),
                         "noise")


# WHOLE CIRCUIT
# The regulation bench and the model's agreement run the same deck, so the
# model's point at the corner's vin and 4 uA is simulated once.

def whole_circuit(sources):
    _, folder = blocks.block_run(sources, "regulation", sources.header, WHOLE_CELLS,
                                 blocks.BENCHES / "regulation.sp",
                                 [blocks.FIXTURES, blocks.SOLVER,
                                  spice.ROOT / "build" / "ip" / "tayskip.spice"])
    return folder


def transistor_mean(sources):
    waves = regulation.read_waveforms(whole_circuit(sources) / "regulation.txt")
    return regulation.figures(regulation.after(waves, WINDOW_START))


def run_regulation():
    sources = blocks.Sources.from_environment()
    folder = whole_circuit(sources)
    log = (folder / "run.log").read_text()

    # A link shows the shared run's waveforms in this run's folder
    link = Path(spice.environment("SIGNOFF_DIR")) / "regulation.txt"
    link.unlink(missing_ok=True)
    link.symlink_to(folder / "regulation.txt")
    print(f"start_peak_v = {spice.figures(log, ('start_peak_v',), 'regulation')['start_peak_v']:.6g}")
    if regulation.main(["--after", f"{WINDOW_START:g}", str(folder / "regulation.txt")]) != 0:
        raise spice.SimulationError("the regulation figures could not be read")
    oxide = subprocess.run([sys.executable, str(spice.ROOT / "benches" / "oxide.py"),
                            "--start", f"{WINDOW_START:g}", "--stop", f"{WINDOW_STOP:g}", "--junctions"],
                           env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    print(oxide.stdout, end="")
    if oxide.returncode != 0:
        raise spice.SimulationError(f"oxide: {oxide.stderr.strip()}")


# MODEL

def build(sources, seed):
    vdd = float(spice.environment("SIGNOFF_VDD"))
    levels = sorted({VIN_GRID[0], VIN_GRID[-1], vdd})

    # The runs of a corner start the shared ones in turn, so that the first
    # of them simulate different blocks at once rather than queue for one.
    tasks = [("noise", None), ("rail", None)] + [("pump", vin) for vin in levels]
    found = {}
    for index in range(len(tasks)):
        kind, vin = tasks[(index + seed) % len(tasks)]
        if kind == "noise":
            found[kind] = noise_figures(sources)
        elif kind == "rail":
            found[kind] = blocks.rail(sources)
        else:
            found[vin] = blocks.pump(sources, vin)

    noise = found["noise"]
    comparator, values = blocks.comparator(sources, noise["input_noise_uv"] * 1e-6)
    model = loop.Loop(pumps=tuple(found[vin] for vin in levels), rail=found["rail"],
                      comparator=comparator, ratio=values["divider_ratio"])
    return model, noise, values


def model_figures(model, seed):
    vin, load = (grid.ravel() for grid in np.meshgrid(VIN_GRID, LOAD_GRID, indexing="ij"))
    points = loop.operating_points(model, vin, load, seed=seed)
    return vin, load, points


def run_model(seed):
    sources = blocks.Sources.from_environment()
    vdd = float(spice.environment("SIGNOFF_VDD"))
    model, noise, comparator = build(sources, seed)
    vin, load, points = model_figures(model, seed)

    print("Every figure below comes from the loop model, fed by block simulations at this corner:")
    print("the comparator and divider extracted from their layouts, the pump, clock generator and")
    print("drivers as schematics. The noise is an estimate from .noise of the comparator's input stage.")
    figures = {
        "vout_low_v": points.mean.min(),
        "vout_high_v": points.mean.max(),
        "ripple_max_mv": 1e3 * points.ripple.max(),
        "rail_peak_v": points.peak.max(),
        "threshold_v": model.threshold,
        "offset_mv": comparator["offset_mv"],
        "divider_ratio": comparator["divider_ratio"],
        "input_noise_uv": noise["input_noise_uv"],
        "rhigh_noise_ratio": noise["rhigh_noise_ratio"],
        "c_rail_pf": model.rail.capacitance * 1e12,
    }
    for pump in model.pumps:
        figures[f"pump_rout_kohm_{round(pump.vin * 100)}"] = pump.output_resistance * 1e-3
        figures[f"pump_voc_v_{round(pump.vin * 100)}"] = pump.open_circuit_voltage
    for k in range(vin.size):
        where = f"{round(vin[k] * 100)}_{round(load[k] * 1e6)}ua"
        figures[f"mean_v_{where}"] = points.mean[k]
        figures[f"ripple_mv_{where}"] = 1e3 * points.ripple[k]

    if seed == 0:
        steps = loop.load_steps(model, vdd, LOAD_GRID[0], LOAD_GRID[-1], STEP_HOLD)
        figures["step_lowest_v"] = steps.lowest
        figures["step_highest_v"] = steps.highest
        figures["step_mean_light_v"] = steps.base
        figures["step_mean_heavy_v"] = steps.settle_mean

    load_name = os.environ.get("SIGNOFF_ILOAD")
    if load_name is not None and seed == 0:
        iload = spice_value(load_name)
        own = loop.operating_points(model, [vdd], [iload], seed=seed)
        whole = transistor_mean(sources)
        difference = 1e3 * (own.mean[0] - whole["vout_mean_v"])
        print("agreement_mv compares the model with a whole-circuit run of the same netlists:")
        print("comparator and divider extracted, pump, clock generator and drivers schematic.")
        figures["model_mean_v"] = own.mean[0]
        figures["transistor_mean_v"] = whole["vout_mean_v"]
        figures["transistor_ripple_mv"] = whole["ripple_mv"]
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


def run_comparator():
    sources = blocks.Sources.from_environment()
    for line in blocks.comparator_log(sources).splitlines():
        if spice.FIGURE.match(line.strip()):
            print(line.strip())


def main(argv=None):
    # Sign-off's start-up runs, decks of normal priority, then keep their
    # cores while these commands share the rest.
    os.nice(5)
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model", "comparator", "regulation"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "comparator":
            run_comparator()
        elif arguments.bench == "regulation":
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
