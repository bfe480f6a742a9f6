import argparse
import sys
from dataclasses import dataclass

import numpy as np

import charge_pump as pump
import kit_data
import pv_cell as cell
from skip_loop import LoopTiming, ripple_and_mean

# DESIGN POINT
STAGES = 3
CLOCK = 1e6
OUTPUT_CAP = 200e-12  # drawn
TARGET = 1.2
REGULATION_LEVEL = 1.155
LOAD = 4e-6
COMPARATOR_CURRENT = 0.2e-6  # comparator, latch and rail detector on vout, assumed
SWITCH_LOSS_MARGIN = 0.4

# LIMITS
RIPPLE_LIMIT = 0.120
STARTUP_LIMIT = 200e-6
OXIDE_LIMIT = 1.32

# SKIP-MODE LOOP
# The comparator samples 400 ns after the clk falling edge, long after branch
# B's packet from that edge has landed.
TIMING = LoopTiming(period=1 / CLOCK, sample_time=0.9 / CLOCK, landing_delay=0.0,
                    periods=3000, settle=300)
DRAIN_SPREAD = 0.1
FAMILIES = 16
STARTS = 4

# SEARCH
GRID = np.round(np.arange(10.0, 30.0 + 0.25, 0.5), 1)  # pF a stage, drawn
STARTUP_PERIODS = 3000  # the output settles within a few hundred
COMPLETENESS_CASES = (1.0, 0.82)
STAGE_COUNTS = (2, 3, 4)
FREE_RUNNING_START = 0.42


@dataclass(frozen=True)
class Corner:
    name: str
    cap: str  # capacitor section of the kit
    divider: float  # Ohm
    temperature: float  # C


CORNERS = (
    Corner("tt", "cap_typ", 16e6, 27.0),
    Corner("slow_cold", "cap_bcs", 21e6, 0.0),
    Corner("fast_hot", "cap_wcs", 10.9e6, 70.0),
)
TYPICAL, SLOW, FAST = CORNERS
RIPPLE_INPUTS = (0.5, 0.65)
RIPPLE_LOADS = (0.0, LOAD)


@dataclass(frozen=True)
class Kit:
    metal5_area_cap: float  # F/um2
    mim_density: float  # F/um2, typical
    cap_scale: dict  # capacitor section to its density over typical

    @property
    def bottom_plate(self):
        return kit_data.bottom_plate_ratio(self.metal5_area_cap, self.mim_density)


class SizingError(Exception):
    pass


# KIT


def read_kit(pdk_root=None):
    root = kit_data.kit_root(pdk_root)
    metal5 = kit_data.read_metal5_area_cap(root / kit_data.EXTRACT_TECH)
    corners_file = root / kit_data.CAPACITOR_CORNERS
    typical = kit_data.read_mim_density(corners_file, "cap_typ")
    scale = {corner.cap: kit_data.read_mim_density(corners_file, corner.cap) / typical
             for corner in CORNERS}
    return Kit(metal5, typical, scale)


# CURRENTS


def drain_current(corner, load, vout):
    return load + vout / corner.divider + COMPARATOR_CURRENT


def current_needed(corner):
    return (1.0 + SWITCH_LOSS_MARGIN) * drain_current(corner, LOAD, TARGET)


def pump_margin(c_stage, kit):
    strength = pump.pump_current(STAGES, CLOCK, c_stage * kit.cap_scale[SLOW.cap], 0.5, TARGET)
    return strength / current_needed(SLOW) - 1.0


# RIPPLE


def ripple_conditions(c_stages):
    """Every stage capacitance, cap corner, input and load, in that order."""
    return [(c_stage, corner, vin, load)
            for c_stage in c_stages
            for corner in CORNERS
            for vin in RIPPLE_INPUTS
            for load in RIPPLE_LOADS]


def ripple_runs(conditions, kit):
    scale = np.array([kit.cap_scale[corner.cap] for _, corner, _, _ in conditions])
    c_stage = np.array([c_stage for c_stage, _, _, _ in conditions]) * scale
    vin = np.array([vin for _, _, vin, _ in conditions])
    drain = np.array([drain_current(corner, load, TARGET) for _, corner, _, load in conditions])
    ripple, mean = ripple_and_mean(STAGES, c_stage, OUTPUT_CAP * scale, vin, drain, TARGET,
                                   TIMING, DRAIN_SPREAD, FAMILIES, STARTS)
    return [{"c_stage": condition[0], "corner": condition[1], "vin": condition[2],
             "load": condition[3], "ripple": r, "mean": m}
            for condition, r, m in zip(conditions, ripple, mean)]


def worst(rows, key, largest=True):
    return max(rows, key=key) if largest else min(rows, key=key)


# START-UP


def startup_drain(vout):
    return drain_current(SLOW, LOAD, vout)


def startup_time(c_stage, kit, completeness):
    scale = kit.cap_scale[SLOW.cap]
    return pump.startup(STAGES, c_stage * scale, OUTPUT_CAP * scale, 0.5, startup_drain,
                        completeness, REGULATION_LEVEL, CLOCK, STARTUP_PERIODS)


def least_completeness(c_stage, kit):
    scale = kit.cap_scale[SLOW.cap]
    return pump.least_completeness(STAGES, c_stage * scale, OUTPUT_CAP * scale, 0.5,
                                   startup_drain, REGULATION_LEVEL, CLOCK, STARTUP_LIMIT)


# WINDOW AND CHOICE


def window(grid, kit):
    """Pump and ripple margins of every grid value, and whether it starts in time."""
    ripples = ripple_runs(ripple_conditions(grid * 1e-12), kit)
    count = len(ripples) // len(grid)
    rows = []
    for index, c_stage in enumerate(grid):
        here = ripples[index * count:(index + 1) * count]
        time, _ = startup_time(c_stage * 1e-12, kit, 1.0)
        rows.append({
            "c_stage": c_stage,
            "pump_margin": pump_margin(c_stage * 1e-12, kit),
            "ripple_margin": 1.0 - worst(here, key=lambda row: row["ripple"])["ripple"] / RIPPLE_LIMIT,
            "starts": time is not None and time <= STARTUP_LIMIT,
        })
    return rows


def inside(row):
    return row["pump_margin"] >= 0.0 and row["ripple_margin"] >= 0.0 and row["starts"]


def choose(rows):
    """The value that maximises the smaller of the pump and ripple margins, the smaller on a tie."""
    candidates = [row for row in rows if inside(row)]
    if not candidates:
        raise SizingError("no stage capacitance meets pump current, start-up and ripple together")
    return max(candidates,
               key=lambda row: (min(row["pump_margin"], row["ripple_margin"]), -row["c_stage"]))


# TABLE


def microamps(value):
    return f"{value * 1e6:.2f} uA"


def millivolts(value):
    return f"{value * 1e3:.1f} mV"


def volts(value):
    return f"{value:.3f} V"


def verdict(passed):
    return "met" if passed else "missed"


def pump_rows(c_stage, kit):
    scale = kit.cap_scale[SLOW.cap]
    strength = pump.pump_current(STAGES, CLOCK, c_stage * scale, 0.5, TARGET)
    need = current_needed(SLOW)
    delivered = drain_current(SLOW, LOAD, TARGET)
    drawn = pump.pump_input_current(STAGES, delivered, 0.5, TARGET, kit.bottom_plate)
    ideal = pump.pump_input_current(STAGES, delivered, 0.5, TARGET, 0.0)
    return [
        ("pump current (eq. 3)", "slow_cold, cap bcs, 0.50 V, vout 1.2 V",
         microamps(strength), f">= {microamps(need)}", verdict(strength >= need)),
        ("pump input current (eq. 1)", f"slow_cold, 0.50 V, {microamps(delivered)} out",
         f"{microamps(drawn)}, bottom plates {microamps(drawn - ideal)}", "", "info"),
    ]


def ripple_rows(c_stage, kit):
    rows = []
    for row in ripple_runs(ripple_conditions([c_stage]), kit):
        corner = row["corner"]
        condition = (f"{corner.name}, {corner.cap.replace('_', ' ')}, {row['vin']:.2f} V, "
                     f"{row['load'] * 1e6:.0f} uA")
        step = pump.packet(STAGES, row["c_stage"], OUTPUT_CAP, row["vin"], TARGET)
        figure = (f"{millivolts(row['ripple'])}, packet {millivolts(step)}, "
                  f"mean {(row['mean'] - TARGET) * 1e3:+.1f} mV")
        rows.append(("ripple, late sample", condition, figure,
                     f"<= {RIPPLE_LIMIT * 1e3:.0f} mV", verdict(row["ripple"] <= RIPPLE_LIMIT)))
    return rows


def startup_rows(c_stage, kit):
    rows = []
    for completeness in COMPLETENESS_CASES:
        time, vout = startup_time(c_stage, kit, completeness)
        if time is None:
            figure = f"not reached, settles at {volts(vout)}"
        else:
            figure = f"{time * 1e6:.1f} us"
        rows.append((f"start-up to {REGULATION_LEVEL} V", f"slow_cold, 0.50 V, 4 uA, "
                     f"{completeness * 100:.0f} % transfers", figure,
                     f"<= {STARTUP_LIMIT * 1e6:.0f} us",
                     verdict(time is not None and time <= STARTUP_LIMIT)))
    least = least_completeness(c_stage, kit)
    rows.append(("least transfer completeness", "slow_cold, 0.50 V, 4 uA, 200 us",
                 "none" if least is None else f"{least * 100:.1f} %", "", "info"))
    return rows


def switch_rows():
    vin = 0.65
    run = pump.held_output_run(STAGES, 1e-12, vin, TARGET, CLOCK, 50)
    condition = f"{vin:.2f} V, vout {TARGET} V, drop {volts(pump.transfer_drop(STAGES, vin, TARGET))}"
    rows = [(f"node {node} peak", condition, volts(peak), "", "info")
            for node, peak in enumerate(run["node_peak"], start=1)]
    names = ["vin"] + [f"node {node}" for node in range(1, STAGES + 1)] + ["vout"]
    for j in range(STAGES + 1):
        largest = max(run["forward_peak"][j], run["off_peak"][j])
        rows.append((f"switch {names[j]} to {names[j + 1]}", condition,
                     f"{volts(run['forward_peak'][j])} on, {volts(run['off_peak'][j])} off",
                     f"<= {OXIDE_LIMIT} V", verdict(largest <= OXIDE_LIMIT)))
    return rows


def stage_count_rows(kit):
    rows = []
    for corner, vin in ((SLOW, 0.5), (TYPICAL, FREE_RUNNING_START)):
        delivered = drain_current(corner, LOAD, TARGET)
        for stages in STAGE_COUNTS:
            headroom = pump.voltage_headroom(stages, vin, TARGET)
            if headroom <= 0.0:
                rows.append((f"{stages} stages", f"{corner.name}, {vin:.2f} V",
                             "cannot reach 1.2 V", "", "info"))
                continue
            size = pump.stage_capacitance(stages, CLOCK, current_needed(corner), vin,
                                          TARGET) / kit.cap_scale[corner.cap]
            drawn = pump.pump_input_current(stages, delivered, vin, TARGET, kit.bottom_plate)
            needed = cell.photocurrent_needed(vin, corner.temperature, drawn)
            spare = cell.PHOTOCURRENT - needed
            rows.append((f"{stages} stages, photocurrent (eq. 1, 2)",
                         f"{corner.name}, {vin:.2f} V, headroom {volts(headroom)}, "
                         f"{size * 1e12:.1f} pF a stage (eq. 3)",
                         microamps(needed), f"{microamps(cell.PHOTOCURRENT)} from the cell",
                         f"{microamps(spare)} spare" if spare >= 0 else
                         f"short by {microamps(-spare)}"))
    return rows


def table(rows):
    header = ("Check", "Condition", "Figure", "Limit", "Result")
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def report(kit, grid, given=None):
    rows = window(grid, kit)
    choice = choose(rows)
    c_stage = choice["c_stage"] if given is None else given
    accepted = [row["c_stage"] for row in rows if inside(row)]

    lines = [
        f"Bottom-plate ratio {kit.bottom_plate * 100:.3f} %, Metal5 {kit.metal5_area_cap * 1e18:.3f} "
        f"aF/um2 over MIM {kit.mim_density * 1e15:.3f} fF/um2, from the kit",
        f"Window {accepted[0]:.1f} to {accepted[-1]:.1f} pF a stage (drawn, 0.5 pF grid from "
        f"{grid[0]:.1f} to {grid[-1]:.1f} pF): pump current, start-up and ripple all met",
        f"Choice {choice['c_stage']:.1f} pF a stage, the value that maximises the smaller margin of "
        f"pump current at slow_cold ({choice['pump_margin'] * 100:.1f} %) and ripple at the worst "
        f"corner ({choice['ripple_margin'] * 100:.1f} %)",
        f"Table at {c_stage:.1f} pF a stage{' (given)' if given is not None else ''}, "
        f"Cout {OUTPUT_CAP * 1e12:.0f} pF, {CLOCK / 1e6:.0f} MHz, model with ideal switches",
        "",
    ]
    body = (pump_rows(c_stage * 1e-12, kit) + ripple_rows(c_stage * 1e-12, kit)
            + startup_rows(c_stage * 1e-12, kit) + switch_rows() + stage_count_rows(kit))
    missed = [row for row in body if row[4] == "missed"]
    return "\n".join(lines) + table(body), missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose the pump's stage capacitance.")
    parser.add_argument("--pdk-root", help="kit root holding ihp-sg13g2 (default $PDK_ROOT)")
    parser.add_argument("--stage-capacitance", type=float, metavar="PF",
                        help="print the table at this drawn value instead of the choice")
    arguments = parser.parse_args(argv)

    try:
        kit = read_kit(arguments.pdk_root)
        text, missed = report(kit, GRID, arguments.stage_capacitance)
    except (kit_data.KitDataError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(text)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
