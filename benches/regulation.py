import argparse
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(vout)", "v(xdut.pclk)", "power_in", "power_out")
TAP = "v(xdut.vdiv)"
# Each block's energy from a supply, in nanojoules, from the meters of the
# bench's top level
BLOCK_ENERGIES = {f"p_{supply}_{block}": f"v(xdut.energy_x{block}_{supply})"
                  for supply, block in (("vin", "clockgen"), ("vin", "drivers"), ("vin", "comparator"),
                                        ("vin", "pump"), ("vout", "drivers"), ("vout", "comparator"),
                                        ("vout", "divider"), ("vout", "pump"))}
BLOCK_POWERS = tuple(BLOCK_ENERGIES)
ENERGY_SCALE = 1e-9  # J a volt on the meters' capacitors
REGULATION_COLUMNS = COLUMNS + (TAP,) + tuple(BLOCK_ENERGIES.values())
PERIOD = 1e-6
WINDOW_START = 7.5e-6  # 6.5 us after the first clock edge of the settled start


class FigureError(Exception):
    pass


# READING

def read_waveforms(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise FigureError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise FigureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) != len(names):
            raise FigureError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        rows.append(values)
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two time points")

    data = np.array(rows)
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise FigureError(f"{path}: time runs backwards")

    # ngspice writes a breakpoint twice; the later row stands
    data = data[np.append(step > 0, True)]
    return {name: data[:, names.index(name)] for name in columns}


# SKIP BURSTS

def rising_edges(time, signal):
    """Times at which the signal rises through the middle of its swing."""
    middle = 0.5 * (signal.min() + signal.max())
    above = signal > middle
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (middle - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def burst_starts(edges, period=PERIOD):
    """Rising edges that follow at least one skipped clock cycle, and the first edge."""
    if len(edges) == 0:
        return edges
    gaps = np.diff(edges)
    return np.concatenate(([edges[0]], edges[1:][gaps > 1.5 * period]))


def whole_bursts(time, clock, period=PERIOD):
    """The window from the first burst start to the last, or from the first
    clock edge to the last one when the pump never skips."""
    if np.ptp(clock) == 0:
        raise FigureError("the gated clock never moves, so no burst can be found")
    edges = rising_edges(time, clock)
    starts = burst_starts(edges, period)
    if len(starts) >= 2:
        return starts[0], starts[-1], len(starts) - 1
    if len(edges) >= 2 and len(starts) == 1:
        return edges[0], edges[-1], 0
    raise FigureError("fewer than two burst starts in the data")


# FIGURES

def time_average(time, value, start, stop):
    """Mean of a piecewise-linear waveform between two times."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def figures(waves, period=PERIOD):
    time = waves["time"]
    start, stop, bursts = whole_bursts(time, waves["v(xdut.pclk)"], period)
    inside = (time >= start) & (time <= stop)
    vout = waves["v(vout)"]
    power_in = time_average(time, waves["power_in"], start, stop)
    power_out = time_average(time, waves["power_out"], start, stop)
    if power_in <= 0:
        raise FigureError(f"the cell delivers no power ({power_in:g} W)")
    return {
        "vout_mean_v": time_average(time, vout, start, stop),
        "ripple_mv": 1e3 * np.ptp(vout[inside]),
        "pin_uw": 1e6 * power_in,
        "efficiency_pct": 100 * power_out / power_in,
        "window_us": 1e6 * (stop - start),
        "bursts": bursts,
    }


def after(waves, start):
    """The waveforms from a time on."""
    keep = waves["time"] >= start
    if keep.sum() < 2:
        raise FigureError(f"fewer than two time points after {1e6 * start:g} us")
    return {name: values[keep] for name, values in waves.items()}


def run(argv, bench, compute, formats, columns=COLUMNS, options=None):
    """Reads the bench's wrdata file, named or in $SIGNOFF_DIR, and prints
    its figures as 'name = value'. Each of options, a name with its default
    and help, becomes a --name argument in seconds, passed on to compute."""
    options = options or {}
    parser = argparse.ArgumentParser(prog=bench)
    parser.add_argument("waveforms", nargs="?", help=f"wrdata file (default: {bench}.txt in $SIGNOFF_DIR)")
    parser.add_argument("--after", type=float, default=None, help="ignore data before this time, in seconds")
    for name, (default, text) in options.items():
        parser.add_argument(f"--{name}", type=float, default=default, help=f"{text}, in seconds")
    arguments = parser.parse_args(argv)

    path = arguments.waveforms
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"{bench}: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = Path(folder) / f"{bench}.txt"

    try:
        waves = read_waveforms(path, columns)
        if arguments.after is not None:
            waves = after(waves, arguments.after)
        result = compute(waves, **{name: getattr(arguments, name) for name in options})
    except FigureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    for name, form in formats.items():
        if name in result:
            print(f"{name} = {result[name]:{form}}")
    return 0


# SETTLED START
# The bench starts from an operating point with vout held, where the tap sits
# at its DC share of vout. Over whole skip cycles of the steady loop the
# tap's capacitors carry no net charge, so the mean of vdiv less that share
# over the window's whole cycles is what remains of the start, and the
# threshold's error behind the window's figures. Over the first 10 us of
# cycles alone it read up to 0.2 mV at slow_cold, 0.65 V and 4 uA, where the
# orbit wanders with a period of about 20 us and the tap lags its wander.

def tap_error(waves, start, stop, ratio):
    """Mean of vdiv less its DC share of vout from start to stop."""
    error = waves[TAP] - ratio * waves["v(vout)"]
    return time_average(waves["time"], error, start, stop)


def regulation_figures(waves, window, period=PERIOD):
    if window is None:
        raise FigureError("no window start given")
    time = waves["time"]
    if time[0] != 0:
        raise FigureError(f"the data start at {time[0]:g} s, not at the operating point")
    if not waves["v(vout)"][0] > 0:
        raise FigureError("vout is not held at the operating point")
    ratio = waves[TAP][0] / waves["v(vout)"][0]

    inside = after(waves, window)
    result = figures(inside, period)
    start, stop, _ = whole_bursts(inside["time"], inside["v(xdut.pclk)"], period)
    result["divider_ratio"] = ratio
    result["tap_error_mv"] = 1e3 * tap_error(inside, start, stop, ratio)
    for name, column in BLOCK_ENERGIES.items():
        energy = np.interp([start, stop], inside["time"], inside[column])
        result[f"{name}_uw"] = 1e6 * ENERGY_SCALE * (energy[1] - energy[0]) / (stop - start)
    return result


FORMATS = {"vout_mean_v": ".5f", "ripple_mv": ".2f", "pin_uw": ".4f",
           "efficiency_pct": ".2f", "window_us": ".3f", "bursts": "d",
           "divider_ratio": ".6f", "tap_error_mv": ".4f"}
FORMATS.update({f"{name}_uw": ".4f" for name in BLOCK_POWERS})


def main(argv=None):
    return run(argv, "regulation", regulation_figures, FORMATS, REGULATION_COLUMNS,
               options={"window": (WINDOW_START, "start of the window")})


if __name__ == "__main__":
    sys.exit(main())
