from dataclasses import dataclass
from pathlib import Path

import spice
from loop import STAGES, Comparator, Pump, Rail, Tap

BENCHES = spice.ROOT / "benches"
FIXTURES = BENCHES / "fixtures.inc"
SOLVER = BENCHES / "solver.inc"
PUMP_BLOCK = BENCHES / "pump_block.inc"

COMPARATOR_CELLS = ("tsk_comparator", "tsk_divider")
PUMP_CELLS = ("tsk_pump", "tsk_clockgen", "tsk_drivers")
RAIL_CELLS = PUMP_CELLS + ("tsk_divider",)
COMPARATOR_FIGURES = ("offset_mv", "divider_ratio", "t_strobe_ns", "t_decide_ns", "i_vout_na")
PUMP_FIGURES = ("vout_held_v", "iout_ua", "drift_pct")
RESTED_FIGURES = ("rested_a", "rested_b")
RAIL_FIGURES = ("c_rail_pf", "i_rest_low_na", "i_rest_high_na")
TAP_FIGURES = ("tap_ratio", "tap_step_ratio", "tap_tau_us")
LANDING_DELAYS_NS = tuple(range(0, 501, 25))
PUMP_LEVELS = (1.15, 1.25)  # held outputs that bracket the regulated band
SAMPLE_LEVEL = 1.2  # the loop's level, for a mismatch sample's one run
DRIFT_LIMIT_PCT = 0.5  # between the two measured periods, the run has settled


@dataclass(frozen=True)
class Sources:
    """signoff's header and cells for one run, and the run's own folder."""
    header: str
    cells: str
    folder: Path

    @classmethod
    def from_environment(cls):
        folder = Path(spice.environment("SIGNOFF_DIR"))
        header = Path(spice.environment("SIGNOFF_HEADER")).read_text()
        cells = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
        return cls(header, cells, folder)

    def with_parameters(self, **parameters):
        header = self.header
        for name, value in parameters.items():
            header = spice.with_parameter(header, name, value)
        return header


def block_run(sources, name, cell_names, bench, header=None, parameters=None, replacements=None):
    """A bench deck on some cells, in a folder of this run's own; its log."""
    folder = sources.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header or sources.header)
    (folder / "cells.spice").write_text(spice.subcircuits(sources.cells, cell_names))
    body = spice.bench_body(bench, replacements)
    text = spice.deck(f"Tayskip {name}", folder / "header.spice", folder / "cells.spice", body,
                      parameters)
    return spice.run(text, folder, "run")


# COMPARATOR

# The loop needs the threshold to a millivolt at vout, so its comparator run
# stops the offset bench's search after seven decisions and takes a bracket
# of up to 1 mV, where the offset row's bench makes ten and takes 0.5 mV.
SHORT_SEARCH = {
    "tran 20n 10.5u 0 2n": "tran 20n 7.5u 0 2n",
    "let decisions = 10": "let decisions = 7",
    "if t_reached lt 10.5e-6 - 1e-9": "if t_reached lt 7.5e-6 - 1e-9",
    "if abs(resolution_mv) gt 0.5": "if abs(resolution_mv) gt 1.0",
    "meas tran i_vout avg i(vrail) from=1u to=8u": "meas tran i_vout avg i(vrail) from=1u to=7u",
}


def comparator(sources, noise, rail_level):
    """The comparator and divider on a rail at the loop's level."""
    header = sources.with_parameters(vrail=f"{rail_level:.6g}")
    log = block_run(sources, "comparator", COMPARATOR_CELLS, BENCHES / "comparator.sp", header,
                    replacements=SHORT_SEARCH)
    values = spice.figures(log, COMPARATOR_FIGURES, "comparator")
    return Comparator(offset=values["offset_mv"] * 1e-3, strobe_delay=values["t_strobe_ns"] * 1e-9,
                      supply_current=values["i_vout_na"] * 1e-9, noise=noise), values


# PUMP
# Each run holds vout at one level and starts the stage nodes at the levels
# that complete transfers give, and each well where its selectors hold it,
# so two periods settle it to 0.1 % and one to about 0.4 %. The first level's
# run of a nominal corner also rests the pump for two periods and lands the
# first packets after them.

def stage_levels(vin, vout):
    """Each stage node at the end of clk low: branch A has just charged node 1
    from vin and shared node 2 with node 3, branch B node 1 with node 2 and
    node 3 with vout."""
    shared_a = (vin + 2 * vout) / 3
    shared_b = (2 * vin + vout) / 3
    return {("a", 1): vin, ("a", 2): shared_a, ("a", 3): shared_a,
            ("b", 1): shared_b, ("b", 2): shared_b, ("b", 3): vout}


def well_levels(vin, vout):
    """Each switch's p-well at its lower terminal and deep n-well at its
    higher, with the stage nodes at stage_levels."""
    stages = stage_levels(vin, vout)
    wells = {}
    for branch in ("a", "b"):
        nodes = [vin] + [stages[(branch, node)] for node in (1, 2, 3)] + [vout]
        for switch in range(1, 5):
            send, receive = nodes[switch - 1], nodes[switch]
            wells[(branch, switch, "well")] = min(send, receive)
            wells[(branch, switch, "isolation")] = max(send, receive)
    return wells


def hierarchical(cells):
    return ".subckt tsk_pump_branch" in spice.subcircuits(cells, ("tsk_pump",))


# signoff renames a deck's probes to the flat names of an extracted block,
# but not its initial conditions, so these give the names of either netlist.

def stage_node(cells, branch, node, pump="xpump"):
    """The name of a stage node of the pump instance, in the schematic's
    hierarchy or in a flat extracted netlist."""
    if node == 3:
        return f"{pump}.{branch}_node3"
    if hierarchical(cells):
        return f"{pump}.xbranch_{branch}.node{node}"
    return f"{pump}.xbranch_{branch}_node{node}"


def well_node(cells, branch, switch, kind, pump="xpump"):
    if hierarchical(cells):
        return f"{pump}.xbranch_{branch}.xswitch{switch}.{kind}"
    return f"{pump}.xbranch_{branch}_xswitch{switch}_{kind}"


def initial_levels(cells, vin, vout, pump="xpump"):
    """An .ic line for the stage nodes and wells of the pump instance."""
    levels = [f"v({stage_node(cells, branch, node, pump)})={value:.6g}"
              for (branch, node), value in stage_levels(vin, vout).items()]
    levels += [f"v({well_node(cells, branch, switch, kind, pump)})={value:.6g}"
               for (branch, switch, kind), value in well_levels(vin, vout).items()]
    return ".ic " + " ".join(levels)


# About one pump run in a hundred stopped with a time step too small on the
# isolbox diode of branch A's first switch, whose wells float while vin and
# node 1 are equal. Such a run is made once more with steps of at most 1 ns
# and reltol 1e-4.
TIGHTER = {"tran 5n $&stop 0 2n": "tran 5n $&stop 0 1n", ".options rshunt=1e12": ".options rshunt=1e12 reltol=1e-4"}


def pump_run(sources, vin, level, rest, settle=2):
    initial = initial_levels(sources.cells, vin, level)
    name = f"pump_{vin:g}_{level:g}"
    run = (sources, name, PUMP_CELLS, BENCHES / "model_pump.sp", sources.with_parameters(vdd=f"{vin:g}"),
           {"level": f"{level:g}", "rest": "1" if rest else "0", "settle": str(settle)})
    try:
        log = block_run(*run, {"$STAGE_LEVELS": initial})
    except spice.SimulationError:
        if "Timestep too small" not in (sources.folder / name / "run.log").read_text():
            raise
        print(f"{name}: a time step too small, run again with tighter steps")
        log = block_run(*run, dict(TIGHTER, **{"$STAGE_LEVELS": initial}))
    names = PUMP_FIGURES + tuple(f"landed_{delay}" for delay in LANDING_DELAYS_NS)
    values = spice.figures(log, names + (RESTED_FIGURES if rest else ()), f"pump at {vin:g} V")
    if abs(values["drift_pct"]) > DRIFT_LIMIT_PCT:
        raise spice.SimulationError(f"pump at {vin:g} V and {level:g} V: the current moved "
                                    f"{values['drift_pct']:.3g} % between its two periods")
    return values


def landing(values):
    return tuple((delay * 1e-9, values[f"landed_{delay}"]) for delay in LANDING_DELAYS_NS)


def pump(sources, vin):
    """Both levels, and the first packets after a rest."""
    low = pump_run(sources, vin, PUMP_LEVELS[0], rest=True)
    high = pump_run(sources, vin, PUMP_LEVELS[1], rest=False)
    return Pump(vin=vin, levels=(low["vout_held_v"], high["vout_held_v"]),
                currents=(low["iout_ua"] * 1e-6, high["iout_ua"] * 1e-6), landing=landing(low),
                rested=(low["rested_a"], low["rested_b"]))


def sampled_pump(sources, vin):
    """One level at the loop's, for a mismatch sample.

    The line's slope is the ideal pump's, whose open-circuit voltage is
    (N + 1) vin, and the first packets after a rest are the steady ones. The
    periods read are the second and third, which lie within 0.3 % of the
    settled current.
    """
    values = pump_run(sources, vin, SAMPLE_LEVEL, rest=False, settle=1)
    level, current = values["vout_held_v"], values["iout_ua"] * 1e-6
    conductance = current / ((STAGES + 1) * vin - level)
    return Pump(vin=vin, levels=(level, level + 0.1), currents=(current, current - 0.1 * conductance),
                landing=landing(values))


def pump_line(sources, vin):
    """The two levels alone, to check the charge-pump law at another vin."""
    low, high = (pump_run(sources, vin, level, rest=False) for level in PUMP_LEVELS)
    return (low["vout_held_v"], high["vout_held_v"]), (low["iout_ua"] * 1e-6, high["iout_ua"] * 1e-6)


# RAIL AND TAP

def rail(sources, vin):
    """The rail with the pump at rest, from 1.15 to 1.25 V."""
    log = block_run(sources, "rail", RAIL_CELLS, BENCHES / "model_rail.sp",
                    sources.with_parameters(vdd=f"{vin:g}"),
                    replacements={"$STAGE_LEVELS": initial_levels(sources.cells, vin, PUMP_LEVELS[0])})
    values = spice.figures(log, RAIL_FIGURES + ("i_divider_na",), "rail")
    rest = 0.5 * (values["i_rest_low_na"] + values["i_rest_high_na"]) * 1e-9
    return Rail(capacitance=values["c_rail_pf"] * 1e-12, rest_current=rest,
                divider_current=values["i_divider_na"] * 1e-9), values


def tap(sources):
    """The tap at a step of vout, loaded by the comparator at rest."""
    log = block_run(sources, "tap", COMPARATOR_CELLS, BENCHES / "model_tap.sp")
    values = spice.figures(log, TAP_FIGURES, "tap")
    return Tap(ratio=values["tap_ratio"], step_ratio=values["tap_step_ratio"],
               time_constant=values["tap_tau_us"] * 1e-6), values
