import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
from regulation import FigureError, burst_starts, read_waveforms, rising_edges  # noqa: E402

LIMITS = ROOT / "signoff" / "tayskip.limits.toml"
CURVE_VIN = (0.5, 0.55, 0.65)
CURVE_LOADS = (0.0, 1e-6, 2e-6, 3e-6, 4e-6)
BLOCK_WORDS = {"tsk_comparator": "comparator", "tsk_divider": "divider", "tsk_pump": "pump",
               "tsk_clockgen": "clock generator", "tsk_drivers": "drivers"}
SIZE = (6.0, 4.0)    # inches at 100 dpi, 600 by 400 pixels
DPI = 100
BURSTS_SHOWN = 4


class PlotError(Exception):
    pass


# READING

def quantity(text):
    """A number as signoff writes it in a folder name, with an optional SI prefix."""
    prefixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnumk]?)", text)
    if not match:
        raise PlotError(f"'{text}' is not a quantity")
    return float(match.group(1)) * prefixes.get(match.group(2), 1.0)


def printed_figures(path, names):
    """The figures printed as 'name = number' in a log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        return spice.figures(path.read_text(errors="replace"), names, str(path))
    except spice.SimulationError as error:
        raise PlotError(str(error))


def netlist_words(folder):
    """How a run simulated its blocks, from the headers of its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    extracted, schematic = [], []
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\* (tsk_\w+)(, extracted by Magic)?", line.strip())
        if match and match.group(1) in BLOCK_WORDS:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise PlotError(f"{path}: names none of the blocks")
    order = list(BLOCK_WORDS)

    def phrase(kind, cells):
        words = [BLOCK_WORDS[cell] for cell in sorted(set(cells), key=order.index)]
        if len(words) == 1:
            return f"{kind} {words[0]}"
        return f"{kind} {', '.join(words[:-1])} and {words[-1]}"

    parts = [phrase(kind, cells) for kind, cells in (("extracted", extracted), ("schematic", schematic)) if cells]
    return ", ".join(parts)


def same_netlist(folders):
    words = {netlist_words(folder) for folder in folders}
    if len(words) != 1:
        raise PlotError(f"the runs simulated different netlists: {'; '.join(sorted(words))}")
    return words.pop()


def points(bench_folder, corner):
    """Run folders of one bench at one corner, by (vdd, iload)."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise PlotError(f"{bench_folder}: no such folder")
    found = {}
    for folder in bench_folder.iterdir():
        match = re.fullmatch(rf"{corner}_iload_([^_]+)_vdd_([^_]+)", folder.name)
        if match:
            found[(quantity(match.group(2)), quantity(match.group(1)))] = folder
    return found


def point_folder(bench_folder, corner, vdd, iload):
    found = points(bench_folder, corner)
    for (v, i), folder in found.items():
        if math.isclose(v, vdd) and math.isclose(i, iload, abs_tol=1e-12):
            return folder
    raise PlotError(f"{bench_folder}: no run at {corner}, vdd {vdd:g} V, iload {1e6 * iload:g} uA")


def pump_folder(run, corner, vdd):
    folder = Path(run) / "spec" / "pump"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    for candidate in folder.iterdir():
        match = re.fullmatch(rf"{corner}_vdd_([^_]+)", candidate.name)
        if match and math.isclose(quantity(match.group(1)), vdd):
            return candidate
    raise PlotError(f"{folder}: no run at {corner}, vdd {vdd:g} V")


def figure_log(folder):
    """Where a run's figures are: a command bench's log, or a deck's post script's."""
    for name in ("command.log", "post.log"):
        if (Path(folder) / name).is_file():
            return Path(folder) / name
    raise PlotError(f"{folder}: neither command.log nor post.log")


def waveforms(path):
    try:
        return read_waveforms(path)
    except FigureError as error:
        raise PlotError(str(error))


def limit(row):
    """A row of the specification, with its min, max and point."""
    if not LIMITS.is_file():
        raise PlotError(f"{LIMITS}: no such file")
    try:
        rows = tomllib.loads(LIMITS.read_text())["spec"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"{LIMITS}: no rows to read ({error})")
    for entry in rows:
        if entry["name"] == row:
            return entry
    raise PlotError(f"{LIMITS}: no row {row}")


def signoff_value(run, row, where):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as table:
        for entry in csv.DictReader(table):
            if entry.get("row") == row and entry.get("where") == where:
                try:
                    return float(entry["value"])
                except (TypeError, ValueError):
                    raise PlotError(f"{path}: {row} at '{where}' is '{entry['value']}'")
    raise PlotError(f"{path}: no {row} at '{where}'")


# DATA

def stop_time(folder):
    """When ngspice gave up on a run with a time step too small, or None."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        return None
    match = re.search(r"Timestep too small; time = (\S+?),", path.read_text(errors="replace"))
    if not match:
        return None
    try:
        return float(match.group(1))
    except ValueError:
        raise PlotError(f"{path}: the run stopped at an unreadable time '{match.group(1)}'")


def curve_data(curves, allow_stopped=False):
    """Efficiency, mean output and ripple of the regulation bench over vin and
    load at tt, and the points whose runs stopped, which are left as gaps only
    when allowed."""
    bench = Path(curves) / "spec" / "regulation"
    names = ("efficiency_pct", "vout_mean_v", "ripple_mv")
    data = {vdd: {name: [] for name in names} for vdd in CURVE_VIN}
    folders, gaps = [], []
    for vdd in CURVE_VIN:
        for iload in CURVE_LOADS:
            folder = point_folder(bench, "tt", vdd, iload)
            folders.append(folder)
            stopped = stop_time(folder)
            if stopped is not None:
                text = (f"the run at vin {vdd:g} V, {1e6 * iload:g} uA stopped at "
                        f"{1e6 * stopped:.1f} us with a time step too small")
                if not allow_stopped:
                    raise PlotError(f"{folder}: {text} (--allow-stopped leaves it as a gap)")
                gaps.append(text)
                figures = {name: math.nan for name in names}
            else:
                figures = printed_figures(figure_log(folder), names)
            for name in names:
                data[vdd][name].append(figures[name])
    return data, same_netlist(folders), gaps


def offsets(run):
    """Each corner's comparator offsets over its mismatch samples."""
    row = limit("comparator_offset")
    bench = Path(run) / "spec" / "comparator"
    result, folders = {}, []
    for corner in row["corners"]:
        values = []
        for sample in range(1, row["samples"] + 1):
            folder = bench / f"{corner}_sample_{sample}"
            values.append(printed_figures(folder / "command.log", ["offset_mv"])["offset_mv"])
            folders.append(folder)
        sigma = signoff_value(run, "comparator_offset", f"{corner}, sigma of {row['samples']} samples")
        result[corner] = (np.array(values), sigma)
    return result, same_netlist(folders)


def shown_bursts(time, clock, after, count=BURSTS_SHOWN):
    """Window from a burst start after a time to the start count bursts later."""
    starts = burst_starts(rising_edges(time, clock))
    starts = starts[starts >= after]
    if len(starts) < count + 1:
        raise PlotError(f"only {len(starts)} burst starts after {1e6 * after:g} us, {count + 1} wanted")
    return starts[0], starts[count]


# TWIN COMPARISON

def twin_rows(signoff, variant, pump_both):
    """The three figures with both twins and with the input twins alone, with their runs."""
    both_regulation = point_folder(Path(signoff) / "spec" / "regulation", "tt", 0.5, 4e-6)
    both_startup = point_folder(Path(signoff) / "spec" / "startup", "tt", 0.5, 4e-6)
    both_pump = pump_folder(pump_both, "tt", 0.5)
    alone_regulation = point_folder(Path(variant) / "whole" / "spec" / "regulation", "tt", 0.5, 4e-6)
    alone_startup = point_folder(Path(variant) / "whole" / "spec" / "startup", "tt", 0.5, 4e-6)
    alone_pump = pump_folder(Path(variant) / "pump", "tt", 0.5)

    def startup(folder):
        # The bench prints vout_mean_v only once the output has reached the level.
        log = folder / "post.log"
        figures = printed_figures(log, ["t_reg_us", "vout_max_v"])
        if re.search(r"^vout_mean_v\s*=", log.read_text(), re.MULTILINE):
            printed_figures(log, ["vout_mean_v"])
            return f"{figures['t_reg_us']:.1f} us"
        if figures["t_reg_us"] < limit("startup_time")["max"]:
            raise PlotError(f"{log}: no vout_mean_v, yet t_reg_us = {figures['t_reg_us']:g}")
        return f"not reached in {figures['t_reg_us']:.0f} us (highest {figures['vout_max_v']:.3f} V)"

    def pump(folder):
        figures = printed_figures(folder / "run.log", ["iout_1155_ua", "drift_1155_pct"])
        return f"{figures['iout_1155_ua']:.2f} (drift_1155_pct {figures['drift_1155_pct']:.1f})"

    rows = [
        ("Pump current into 1.155 V, uA (pump bench)", pump(both_pump), pump(alone_pump),
         both_pump, alone_pump),
        ("Efficiency at 4 uA, % (regulation bench)",
         f"{printed_figures(figure_log(both_regulation), ['efficiency_pct'])['efficiency_pct']:.2f}",
         f"{printed_figures(figure_log(alone_regulation), ['efficiency_pct'])['efficiency_pct']:.2f}",
         both_regulation, alone_regulation),
        ("Mean output at 4 uA, V (regulation bench)",
         f"{printed_figures(figure_log(both_regulation), ['vout_mean_v'])['vout_mean_v']:.4f}",
         f"{printed_figures(figure_log(alone_regulation), ['vout_mean_v'])['vout_mean_v']:.4f}",
         both_regulation, alone_regulation),
        ("Start-up time from zero at 4 uA (startup bench)",
         startup(both_startup), startup(alone_startup), both_startup, alone_startup),
    ]
    return rows


def print_twin_table(rows):
    print("| Figure at tt, vin 0.5 V | Both twins | Input twins alone |")
    print("|---|---|---|")
    for name, both, alone, _, _ in rows:
        print(f"| {name} | {both} | {alone} |")
    print()
    for name, _, _, both, alone in rows:
        print(f"{name}: both twins {both} ({netlist_words(both)}); "
              f"input twins alone {alone} ({netlist_words(alone)})")


# PLOTTING

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("no matplotlib in this Python; install doc/requirements.txt")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def finish(plt, figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Generated by doc/plots.py. {caption}",
                                            "Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    print(f"{path}: {size // 1024} kB")
    if size > 100 * 1024:
        raise PlotError(f"{path}: {size // 1024} kB, more than 100 kB")


def gap_words(gaps):
    return "".join(f" {gap[0].upper()}{gap[1:]} and has no point." for gap in gaps)


def plot_efficiency(plt, data, netlist, gaps, run_name, path):
    row = limit("efficiency")
    figure, axes = plt.subplots(figsize=SIZE)
    loads = 1e6 * np.array(CURVE_LOADS)
    for vdd in CURVE_VIN:
        axes.plot(loads, data[vdd]["efficiency_pct"], marker="o", label=f"vin {vdd:g} V")
    axes.plot([1e6 * quantity(row["at"]["iload"])], [row["min"]], marker="v", color="black",
              linestyle="none", label=f"limit at vin {row['at']['vdd']:g} V, at least {row['min']:g} %")
    axes.set_xlabel("load, uA")
    axes.set_ylabel("efficiency, %")
    axes.set_ylim(bottom=0)
    axes.set_title("Efficiency against load, tt, 27 C")
    axes.legend(loc="lower right")
    finish(plt, figure, path, f"Netlist: {netlist}. Run: {run_name}, regulation bench at tt, "
                              "vin 0.5, 0.55 and 0.65 V, loads 0 to 4 uA, figure efficiency_pct."
                              + gap_words(gaps))


def model_curves(run):
    """The loop model's mean and ripple over vin and load, from its nominal run at tt."""
    folder = Path(run) / "spec" / "model" / "tt"
    names = [f"{kind}_{round(100 * vdd)}_{round(1e6 * iload)}ua"
             for vdd in CURVE_VIN for iload in CURVE_LOADS for kind in ("mean_v", "ripple_mv")]
    figures = printed_figures(folder / "command.log", names)
    return {vdd: {"vout_mean_v": [figures[f"mean_v_{round(100 * vdd)}_{round(1e6 * iload)}ua"]
                                  for iload in CURVE_LOADS],
                  "ripple_mv": [figures[f"ripple_mv_{round(100 * vdd)}_{round(1e6 * iload)}ua"]
                                for iload in CURVE_LOADS]}
            for vdd in CURVE_VIN}


def plot_output(plt, data, model, netlist, gaps, run_name, model_name, path):
    mean_row, ripple_row = limit("mean_output"), limit("ripple")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    loads = 1e6 * np.array(CURVE_LOADS)
    for vdd in CURVE_VIN:
        line, = left.plot(loads, data[vdd]["vout_mean_v"], marker="o", label=f"vin {vdd:g} V")
        right.plot(loads, data[vdd]["ripple_mv"], marker="o", label=f"vin {vdd:g} V")
        left.plot(loads, model[vdd]["vout_mean_v"], linestyle=":", color=line.get_color())
        right.plot(loads, model[vdd]["ripple_mv"], linestyle=":", color=line.get_color())
    for level in (mean_row["min"], mean_row["max"]):
        left.axhline(level, color="black", linestyle="--", linewidth=0.8)
    right.axhline(ripple_row["max"], color="black", linestyle="--", linewidth=0.8)
    left.set_ylim(mean_row["min"] - 0.01, mean_row["max"] + 0.01)
    right.set_ylim(0, 1.1 * ripple_row["max"])
    left.set_title("Mean output, limits dashed")
    right.set_title("Ripple peak to peak, limit dashed")
    for axes, unit in ((left, "mean output, V"), (right, "ripple, mV")):
        axes.set_xlabel("load, uA")
        axes.set_ylabel(unit)
    right.legend(loc="lower right")
    finish(plt, figure, path, f"Netlist: {netlist}. Run: {run_name}, regulation bench at tt, "
                              "figures vout_mean_v and ripple_mv over whole skip bursts after its settled start. "
                              f"Dotted: loop model, nominal run at tt of {model_name}."
                              + gap_words(gaps))


def plot_startup(plt, run, run_name, path):
    folder = point_folder(Path(run) / "spec" / "startup", "tt", 0.5, 4e-6)
    waves = waveforms(folder / "startup.txt")
    figures = printed_figures(folder / "post.log", ["t_reg_us"])
    level = 1.155
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 1))
    time = 1e6 * waves["time"]
    top.plot(time, waves["v(vout)"], linewidth=0.8, label="vout")
    top.axhline(level, color="black", linestyle="--", linewidth=0.8, label=f"{level} V")
    top.axvline(figures["t_reg_us"], color="grey", linestyle=":", linewidth=1,
                label=f"t_reg_us = {figures['t_reg_us']:.2f}")
    top.set_ylabel("vout, V")
    top.set_title("Start-up from zero output, tt, vin 0.5 V, 4 uA load")
    top.legend(loc="lower right")
    bottom.plot(time, waves["v(xdut.pclk)"], linewidth=0.5, color="tab:orange")
    bottom.set_ylabel("pclk, V")
    bottom.set_xlabel("time, us")
    finish(plt, figure, path, f"Netlist: {netlist_words(folder)}. Run: {run_name}, "
                              f"startup bench at tt, vin 0.5 V, iload 4u ({folder.name}).")


def plot_regulation(plt, run, run_name, path):
    folder = point_folder(Path(run) / "spec" / "regulation", "tt", 0.55, 4e-6)
    waves = waveforms(folder / "regulation.txt")
    figures = printed_figures(figure_log(folder), ["vout_mean_v", "ripple_mv"])
    start, stop = shown_bursts(waves["time"], waves["v(xdut.pclk)"], after=60e-6)
    start, stop = start - 0.5e-6, stop + 0.5e-6
    keep = (waves["time"] >= start) & (waves["time"] <= stop)
    time = 1e6 * waves["time"][keep]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 2))
    top.plot(time, waves["v(vout)"][keep], linewidth=0.8)
    top.axhline(figures["vout_mean_v"], color="black", linestyle="--", linewidth=0.8,
                label=f"vout_mean_v = {figures['vout_mean_v']:.4f} V, ripple_mv = {figures['ripple_mv']:.1f}")
    top.set_ylabel("vout, V")
    top.set_title(f"Regulation in skip mode, {BURSTS_SHOWN} bursts, tt, vin 0.55 V, 4 uA load")
    top.legend(loc="lower right")
    bottom.plot(time, waves["v(xdut.pclk)"][keep], linewidth=0.8, color="tab:orange")
    bottom.set_ylabel("pclk, V")
    bottom.set_xlabel("time, us")
    finish(plt, figure, path, f"Netlist: {netlist_words(folder)}. Run: {run_name}, "
                              f"regulation bench at tt, vin 0.55 V, iload 4u ({folder.name}).")


def plot_offsets(plt, run, run_name, path):
    samples, netlist = offsets(run)
    everything = np.concatenate([values for values, _ in samples.values()])
    edges = np.arange(np.floor(everything.min()), np.ceil(everything.max()) + 1.0, 1.0)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist([values for values, _ in samples.values()], bins=edges,
              label=[f"{corner}, {len(values)} samples, mean {values.mean():.2f} mV, sigma {sigma:.2f} mV"
                     for corner, (values, sigma) in samples.items()])
    axes.set_xlabel("offset_mv, mV")
    axes.set_ylabel("samples in each 1 mV bin")
    axes.set_ylim(0, 1.4 * axes.get_ylim()[1])
    axes.set_title("Comparator input offset, mismatch samples, untrimmed")
    axes.legend(loc="upper right")
    finish(plt, figure, path, f"Netlist: {netlist}. Run: {run_name}, comparator bench "
                              "with fixed seeds, sigma as signoff reports it.")


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py", description="Makes the datasheet's PNGs.")
    parser.add_argument("run", nargs="?", default="build/signoff/tayskip",
                        help="folder of a finished sign-off run (default build/signoff/tayskip)")
    parser.add_argument("--run-name", help="how the captions name the sign-off run (default: its folder)")
    parser.add_argument("--curves", default="build/curves", help="folder of make curves")
    parser.add_argument("--curves-name", default="make curves", help="how the captions name that run")
    parser.add_argument("--twins-variant", default="build/twins/build/runs",
                        help="folder of the variant runs of make twins")
    parser.add_argument("--twins-pump", default="build/runs/twins_pump",
                        help="folder of the unpatched pump run of make twins")
    parser.add_argument("--allow-stopped", action="store_true",
                        help="draw a curve point whose run stopped as a gap, named in the caption")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)

    run_name = arguments.run_name or f"sign-off run in {arguments.run}"
    out = Path(arguments.out)
    try:
        if not (Path(arguments.run) / "spec").is_dir():
            raise PlotError(f"{arguments.run}: not a finished sign-off run (no spec folder)")
        data, curve_netlist, gaps = curve_data(arguments.curves, arguments.allow_stopped)
        rows = twin_rows(arguments.run, arguments.twins_variant, arguments.twins_pump)

        plt = pyplot()
        out.mkdir(parents=True, exist_ok=True)
        plot_efficiency(plt, data, curve_netlist, gaps, arguments.curves_name, out / "curve_efficiency.png")
        plot_output(plt, data, model_curves(arguments.run), curve_netlist, gaps, arguments.curves_name,
                    run_name, out / "curve_output.png")
        plot_startup(plt, arguments.run, run_name, out / "curve_startup.png")
        plot_regulation(plt, arguments.run, run_name, out / "curve_regulation.png")
        plot_offsets(plt, arguments.run, run_name, out / "curve_offset.png")
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    print()
    for gap in gaps:
        print(f"Gap: {gap}")
    print("Curves, tt (efficiency_pct, vout_mean_v, ripple_mv by load 0 to 4 uA):")
    for vdd in CURVE_VIN:
        for name, values in data[vdd].items():
            print(f"  vin {vdd:g} V {name}: {', '.join(f'{value:g}' for value in values)}")
    print()
    print_twin_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
