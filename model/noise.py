import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import spice
from spice import SimulationError

BENCH = spice.ROOT / "benches" / "model_noise.sp"
BOLTZMANN = 1.380649e-23

# spectrum of the input noise, and of the divider tap alone
POINTS = 20    # a decade
START = 1e3
STOP = 1e10
TAP_START = 10.0
TAP_STOP = 1e6
TAP_FREQUENCY = 1e3    # a decade below the tap's pole near 10 kHz, above the rhigh flicker
RHIGH_SILENT = 0.5

KEPT = ("vdiv", "vref", "tail", "drain_div", "drain_ref", "strobe", "vss")
PORTS = ("vdiv", "vref", "drain_div", "drain_ref", "strobe", "vss")
PAIR_UNITS = 2    # a side
REFERENCE_UNITS = 4
CONDUCTING = 1e-6    # A, least current of a pair unit in the sampling state
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
DEVICE_NAME = re.compile(r"^x[a-z0-9_]*$")
LOG_FAULT = re.compile(r"aborted|interrupted|not found|no such|has no ac value|"
                       r"unable to find|timestep too small|singular", re.IGNORECASE)


@dataclass(frozen=True)
class InputStage:
    text: str
    pair_div: tuple
    pair_ref: tuple
    tail: tuple
    reference_capacitors: tuple
    wiring_capacitors: int


@dataclass(frozen=True, eq=False)
class ComparatorNoise:
    frequencies: np.ndarray     # Hz
    input_density: np.ndarray   # V/sqrt(Hz) at vdiv
    output_density: np.ndarray  # A/sqrt(Hz) of the drain current difference
    rhigh_ratio: float
    tap_density: float          # V/sqrt(Hz) at TAP_FREQUENCY
    tap_expected: float         # sqrt(4 k T R) of the tap's Thevenin resistance
    drain_currents: tuple       # A, div and ref side
    operating_point: dict
    pair_devices: dict          # ids, vdss, vth and gm of each pair unit
    input_stage: InputStage


# INPUT STAGE

def subcircuit_lines(text, name):
    """The joined lines of one subcircuit, without its .subckt and .ends lines."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise SimulationError("a continuation line before any statement")
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    inside = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = index
        elif inside is not None and words[0].lower() == ".ends":
            return lines[inside + 1:index]
    if inside is None:
        raise SimulationError(f"no subcircuit {name}")
    raise SimulationError(f"subcircuit {name} has no .ends")


def nodes_and_model(words, count):
    """The first count nodes and the model of an instance line."""
    nodes = words[1:1 + count]
    rest = words[1 + count:]
    if len(nodes) != count or not rest or "=" in rest[0] or any("=" in node for node in nodes):
        raise SimulationError(f"instance line not understood: {' '.join(words)}")
    return nodes, rest[0]


def input_stage(cells_text):
    """The input pair, tail, vref capacitors and their wiring from the extracted comparator."""
    body = subcircuit_lines(cells_text, "tsk_comparator")
    pair = {"vdiv": [], "vref": []}
    tail = []
    reference = []
    devices = []
    wiring = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x" and len(words) >= 6 and words[5] == "sg13_lv_nmos":
            (drain, gate, source, _), _ = nodes_and_model(words, 4)
            channel = {drain, source}
            side = {"vdiv": "drain_div", "vref": "drain_ref"}.get(gate)
            if side and channel == {"tail", side}:
                pair[gate].append(words[0])
                devices.append(line)
            elif gate == "strobe" and channel == {"tail", "vss"}:
                tail.append(words[0])
                devices.append(line)
        elif kind == "x" and len(words) >= 4 and words[3] == "cap_cmim":
            nodes, _ = nodes_and_model(words, 2)
            if set(nodes) == {"vref", "vss"}:
                reference.append(words[0])
                devices.append(line)
        elif kind == "c":
            if len(words) < 4:
                raise SimulationError(f"capacitor line not understood: {line}")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise SimulationError(f"capacitor line not understood: {line}")
            if not math.isfinite(value) or value < 0:
                raise SimulationError(f"capacitor line not understood: {line}")
            first, second = (node if node in KEPT else "vss" for node in words[1:3])
            if first != second and (words[1] in KEPT or words[2] in KEPT):
                wiring.append(f"{words[0]} {first} {second} {words[3]}")

    for gate, names in pair.items():
        if len(names) != PAIR_UNITS:
            raise SimulationError(f"tsk_comparator: {len(names)} input devices on {gate}, "
                                  f"not {PAIR_UNITS}")
    if not tail:
        raise SimulationError("tsk_comparator: no tail device with its gate on strobe")
    if len(reference) != REFERENCE_UNITS:
        raise SimulationError(f"tsk_comparator: {len(reference)} cap_cmim units on vref, "
                              f"not {REFERENCE_UNITS}")

    text = "\n".join([f".subckt input_stage {' '.join(PORTS)}", *devices, *wiring,
                      ".ends input_stage"])
    return InputStage(text, tuple(pair["vdiv"]), tuple(pair["vref"]), tuple(tail),
                      tuple(reference), len(wiring))


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)


def spice_number(word):
    match = NUMBER.match(word)
    if not match:
        raise ValueError(word)
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# OUTPUT OF THE RUN

def read_spectrum(path, names):
    """Columns of a wrdata file written with one frequency column and vector names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SimulationError(f"{path}: empty")
    header = rows[0]
    wanted = ["frequency", *names]
    if header != wanted:
        raise SimulationError(f"{path}: columns {header}, not {wanted}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise SimulationError(f"{path}: line {number} has {len(row)} values, not {len(header)}")
        try:
            values.append([float(word) for word in row])
        except ValueError:
            raise SimulationError(f"{path}: line {number} is not a row of numbers")
    table = np.array(values)
    if len(table) < 2:
        raise SimulationError(f"{path}: fewer than two frequencies")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: a value that is not finite")
    frequencies = table[:, 0]
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"{path}: frequencies not positive and rising")
    if np.any(table[:, 1:] < 0):
        raise SimulationError(f"{path}: a negative density")
    return frequencies, {name: table[:, 1 + index] for index, name in enumerate(names)}


def header_temperature(header_text):
    temperatures = [TEMPERATURE.match(line.strip()) for line in header_text.splitlines()]
    temperatures = [match.group(1) for match in temperatures if match]
    if len(temperatures) != 1:
        raise SimulationError(f"the header sets .temp {len(temperatures)} times, not once")
    try:
        return float(temperatures[0])
    except ValueError:
        raise SimulationError(f"the header's temperature is '{temperatures[0]}'")


def density_at(frequencies, density, frequency):
    """Density at one frequency, interpolated on the log-log grid."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise SimulationError(f"{frequency:g} Hz is outside the spectrum")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies),
                                  np.log(np.maximum(density, 1e-300)))))


# RUN

OPERATING_POINT = ("i_drain_div", "i_drain_ref", "v_rail", "v_tail", "v_vdiv", "v_vref",
                   "i_quiet", "v_top_quiet", "v_tap_quiet")
DEVICE_FIGURES = ("ids", "vdss", "vth", "gm")


def device_prints(names):
    """Control lines that print the operating point of each pair unit."""
    lines = []
    for name in names:
        device = name.lower()
        if not DEVICE_NAME.match(device):
            raise SimulationError(f"pair device name '{name}' cannot be a figure name")
        for figure in DEVICE_FIGURES:
            lines.append(f"let {figure}_{device} = @n.xstage.{device}.nsg13_lv_nmos[{figure}]")
            lines.append(f'echo "{figure}_{device} = $&{figure}_{device}"')
    return "\n".join(lines)


def check_log(log, source):
    """Faults of a .noise run that ngspice reports without an error line."""
    for line in log.splitlines():
        if LOG_FAULT.search(line):
            raise SimulationError(f"{source}: {line.strip()}")
    if "using klu" in log.lower():
        raise SimulationError(f"{source}: the run used KLU, which breaks .noise")
    if log.count("Using SPARSE 1.3") < 3:
        raise SimulationError(f"{source}: the operating point and both .noise runs must use "
                              "ngspice's own solver")


def sampling_state(point, devices, stage):
    """Each pair unit conducts and is saturated, with its drain at the rail."""
    vds = point["v_rail"] - point["v_tail"]
    for name in stage.pair_div + stage.pair_ref:
        figures = devices[name]
        if abs(figures["ids"]) < CONDUCTING:
            raise SimulationError(f"pair unit {name} carries {figures['ids']:.3g} A, "
                                  "not the sampling state")
        if vds < figures["vdss"]:
            raise SimulationError(f"pair unit {name} is not saturated: vds {vds:.3f} V, "
                                  f"vdss {figures['vdss']:.3f} V")


def rhigh_check(point, frequencies, density, temperature):
    """The divider tap's density over the thermal noise of its Thevenin resistance."""
    ratio = point["v_tap_quiet"] / point["v_top_quiet"]
    total = point["v_top_quiet"] / point["i_quiet"]
    if not 0 < ratio < 1 or total <= 0:
        raise SimulationError(f"divider operating point not understood: ratio {ratio:.4g}, "
                              f"{total:.4g} Ohm")
    expected = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * ratio * (1 - ratio) * total)
    measured = density_at(frequencies, density, TAP_FREQUENCY)
    if measured / expected < RHIGH_SILENT:
        raise SimulationError(f"divider tap noise {measured:.3g} V/rtHz at {TAP_FREQUENCY:g} Hz "
                              f"is {measured / expected:.2f} of its resistance's thermal noise: "
                              "rhigh is silent in .noise")
    return measured / expected, measured, expected


def comparator_noise(header, netlist, folder):
    """.noise estimate of the StrongARM's input stage in its sampling state."""
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    folder = Path(folder)
    stage = input_stage(netlist.read_text())
    temperature = header_temperature(header.read_text())

    body = spice.bench_body(BENCH, {
        "$INPUT_STAGE": stage.text,
        "$DEVICE_PRINTS": device_prints(stage.pair_div + stage.pair_ref),
        "$POINTS $START $STOP": f"{POINTS} {START:g} {STOP:g}",
        "$POINTS $TAP_START $TAP_STOP": f"{POINTS} {TAP_START:g} {TAP_STOP:g}",
    })
    text = spice.deck("Tayskip comparator input noise", header, netlist, body)
    for name in ("input_noise.txt", "tap_noise.txt"):
        (folder / name).unlink(missing_ok=True)
    log = spice.run(text, folder, "model_noise")
    source = str(folder / "model_noise.log")
    check_log(log, source)
    point = spice.figures(log, OPERATING_POINT, source=source)
    units = stage.pair_div + stage.pair_ref
    names = [f"{figure}_{name.lower()}" for name in units for figure in DEVICE_FIGURES]
    found = spice.figures(log, names, source=source)
    devices = {name: {figure: found[f"{figure}_{name.lower()}"] for figure in DEVICE_FIGURES}
               for name in units}
    sampling_state(point, devices, stage)

    frequencies, spectra = read_spectrum(folder / "input_noise.txt",
                                         ["inoise_spectrum", "onoise_spectrum"])
    tap_frequencies, tap = read_spectrum(folder / "tap_noise.txt", ["onoise_spectrum"])

    rhigh_ratio, measured, expected = rhigh_check(point, tap_frequencies,
                                                  tap["onoise_spectrum"], temperature)
    return ComparatorNoise(frequencies, spectra["inoise_spectrum"], spectra["onoise_spectrum"],
                           rhigh_ratio, measured, expected,
                           (point["i_drain_div"], point["i_drain_ref"]), point, devices, stage)


# INTEGRATION

def integrated_noise(noise, bandwidth, low=1e3):
    """rms of the input density from low to bandwidth, in volts.

    Each interval of the grid is taken as a power law, so white and 1/f parts
    are integrated exactly on a logarithmic grid.
    """
    frequencies = np.asarray(noise.frequencies, dtype=float)
    density = np.asarray(noise.input_density, dtype=float)
    if frequencies.shape != density.shape or len(frequencies) < 2:
        raise ValueError("the spectrum needs a density at each of two or more frequencies")
    if not low < bandwidth:
        raise ValueError(f"band from {low:g} to {bandwidth:g} Hz is empty")
    if low < frequencies[0] or bandwidth > frequencies[-1]:
        raise ValueError(f"band from {low:g} to {bandwidth:g} Hz lies outside the spectrum "
                         f"from {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    inside = (frequencies > low) & (frequencies < bandwidth)
    grid = np.concatenate([[low], frequencies[inside], [bandwidth]])
    power = np.array([power_at(frequencies, density ** 2, f) for f in grid])
    return math.sqrt(sum(power_law_area(grid[k], grid[k + 1], power[k], power[k + 1])
                         for k in range(len(grid) - 1)))


def power_at(frequencies, power, frequency):
    index = int(np.searchsorted(frequencies, frequency))
    if frequencies[min(index, len(frequencies) - 1)] == frequency:
        return float(power[min(index, len(frequencies) - 1)])
    low, high = index - 1, index
    if power[low] <= 0 or power[high] <= 0:
        share = (frequency - frequencies[low]) / (frequencies[high] - frequencies[low])
        return float(power[low] + share * (power[high] - power[low]))
    slope = math.log(power[high] / power[low]) / math.log(frequencies[high] / frequencies[low])
    return float(power[low] * (frequency / frequencies[low]) ** slope)


def power_law_area(f1, f2, p1, p2):
    if p1 <= 0 or p2 <= 0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * math.log(f2 / f1)
    return p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
