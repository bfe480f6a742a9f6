import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import regulation  # noqa: E402
from regulation import FigureError  # noqa: E402

BRANCHES = ("a", "b")
PHASES = ("odd", "even", "x", "y")
PLATES = {"odd": ("main_odd",), "even": ("main_even",),
          "x": ("boost_x_in", "boost_x_out"), "y": ("boost_y_in", "boost_y_out")}
COLUMNS = (("time", "v(vin)", "v(vout)")
           + tuple(f"v({branch}_{phase})" for branch in BRANCHES for phase in PHASES)
           + tuple(f"v({branch}_{plate})" for branch in BRANCHES for phase in PHASES for plate in PLATES[phase]))

# The order of a branch's edges after each clock edge. On a rising clock the
# y boost falls, then the even main phase, then the odd main phase rises and
# last the x boost. A falling clock runs the mirror sequence.
SEQUENCES = ((("y", -1), ("even", -1), ("odd", 1), ("x", 1)),
             (("x", -1), ("odd", -1), ("even", 1), ("y", 1)))


# READING

def read_waveforms(path):
    """The bench's columns of its wrdata file."""
    return regulation.read_waveforms(path, COLUMNS)


# EDGES

def crossings(time, signal, level):
    """Times and directions (+1 rising, -1 falling) at which the signal crosses the level."""
    above = signal > level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return [(t, 1 if above[i + 1] else -1) for t, i in zip(times, index)]


def phase_edges(time, signal, level, start, stop, name):
    """The phase's one rise and one fall inside the window."""
    edges = [edge for edge in crossings(time, signal, level) if start <= edge[0] < stop]
    if sorted(direction for _, direction in edges) != [-1, 1]:
        raise FigureError(f"{name} has {len(edges)} edges from {start:g} s to {stop:g} s, not one rise and one fall")
    return edges


def plate_edges(time, signal, level, edges, name):
    """The plate's first crossing in the same direction after each edge of its
    phase. A plate that sags through the level during a transfer, with no edge
    of its phase, is not counted as an edge."""
    plate = crossings(time, signal, level)
    out = []
    for when, direction in edges:
        following = [t for t, d in plate if t >= when and d == direction]
        if not following:
            raise FigureError(f"{name} does not follow its phase's edge at {when:g} s")
        out.append((following[0], direction))
    return out


def periodic(edges, period):
    """The window's edges repeated one period before and after it, in order."""
    return sorted((t + shift * period, d) for shift in (-1, 0, 1) for t, d in edges)


def high_at(edges, when):
    """Whether a signal with these periodic edges is high at a time."""
    before = [(t, d) for t, d in edges if t <= when]
    if not before:
        raise FigureError(f"no edge before {when:g} s to give the state")
    return before[-1][1] > 0


# GAPS

def boost_gap(main, boost, period):
    """Smallest time between an edge of a main phase and an edge of a boost
    phase, negative where the boost is high as the main phase moves."""
    boost = periodic(boost, period)
    worst = np.inf
    for when, _ in main:
        nearest = min(abs(when - t) for t, _ in boost)
        worst = min(worst, -nearest if high_at(boost, when) else nearest)
    return worst


def main_gap(first, second, period):
    """Smallest time from one main phase falling to the other rising, negative
    where both are high."""
    worst = np.inf
    for falling, other in ((first, second), (second, first)):
        rises = [t for t, d in periodic(other, period) if d > 0]
        for when, direction in falling:
            if direction > 0:
                continue
            if high_at(periodic(other, period), when):
                worst = min(worst, max(t for t in rises if t <= when) - when)
            else:
                worst = min(worst, min(t for t in rises if t > when) - when)
    return worst


def sequence_gap(edges, period):
    """Smallest time from an edge of a sequence to the next one, over both
    sequences. Each edge that must follow is taken within half a period of the
    edge before it, so one in the wrong order gives a negative gap. Each of the
    odd, even, x and y entries lists the edges of one or more signals."""
    worst = np.inf
    for sequence in SEQUENCES:
        for (first, first_direction), (second, second_direction) in zip(sequence, sequence[1:]):
            for before in edges[first]:
                for after in edges[second]:
                    start = [t for t, d in before if d == first_direction]
                    end = [t for t, d in after if d == second_direction]
                    if len(start) != 1 or len(end) != 1:
                        raise FigureError(f"{first} and {second} need one edge each way in the period")
                    gap = (end[0] - start[0] + period / 2) % period - period / 2
                    worst = min(worst, gap)
    return worst


def branch_gaps(edges, period):
    """Boost and main gaps of one branch. Each of its odd, even, x and y
    entries lists the edges of one or more signals."""
    boost = min(boost_gap(main, each, period)
                for main in edges["odd"] + edges["even"] for each in edges["x"] + edges["y"])
    main = min(main_gap(odd, even, period) for odd in edges["odd"] for even in edges["even"])
    return boost, main


def figures(waves, start, stop):
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise FigureError(f"fewer than two time points from {start:g} s to {stop:g} s")
    vin = waves["v(vin)"][window].mean()
    vout = waves["v(vout)"][window].mean()
    if vin <= 0 or vout <= 0:
        raise FigureError(f"vin {vin:g} V and vout {vout:g} V leave no swing to judge")

    result = {"gap_sequence_ns": np.inf, "gap_sequence_plates_ns": np.inf,
              "gap_boost_ns": np.inf, "gap_main_ns": np.inf,
              "gap_boost_plates_ns": np.inf, "gap_main_plates_ns": np.inf}
    for branch in BRANCHES:
        phases, plates = {}, {}
        for phase in PHASES:
            name = f"{branch}_{phase}"
            edges = phase_edges(time, waves[f"v({name})"], vin / 2, start, stop, name)
            phases[phase] = [edges]
            plates[phase] = []
            for plate in PLATES[phase]:
                level = (vout if plate.endswith("_out") else vin) / 2
                plates[phase].append(plate_edges(time, waves[f"v({branch}_{plate})"], level, edges,
                                                 f"{branch}_{plate}"))
        result["gap_sequence_ns"] = min(result["gap_sequence_ns"], 1e9 * sequence_gap(phases, stop - start))
        result["gap_sequence_plates_ns"] = min(result["gap_sequence_plates_ns"],
                                               1e9 * sequence_gap(plates, stop - start))
        boost, main = branch_gaps(phases, stop - start)
        result["gap_boost_ns"] = min(result["gap_boost_ns"], 1e9 * boost)
        result["gap_main_ns"] = min(result["gap_main_ns"], 1e9 * main)
        boost, main = branch_gaps(plates, stop - start)
        result["gap_boost_plates_ns"] = min(result["gap_boost_plates_ns"], 1e9 * boost)
        result["gap_main_plates_ns"] = min(result["gap_main_plates_ns"], 1e9 * main)
    return result


FORMATS = {"gap_sequence_ns": ".2f", "gap_sequence_plates_ns": ".2f",
           "gap_boost_ns": ".2f", "gap_main_ns": ".2f",
           "gap_boost_plates_ns": ".2f", "gap_main_plates_ns": ".2f"}


def main(argv=None):
    return regulation.run(argv, "clockgen", figures, FORMATS, COLUMNS,
                          {"start": (4.5e-6, "start of the judged period"),
                           "stop": (5.5e-6, "end of the judged period")})


if __name__ == "__main__":
    sys.exit(main())
