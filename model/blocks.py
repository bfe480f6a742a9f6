import os
from dataclasses import dataclass
from pathlib import Path

import spice
from loop import Comparator, Pump, Rail

BENCHES = spice.ROOT / "benches"
FIXTURES = BENCHES / "fixtures.inc"
SOLVER = BENCHES / "solver.inc"
PUMP_BLOCK = BENCHES / "pump_block.inc"

COMPARATOR_CELLS = ("tsk_comparator", "tsk_divider")
PUMP_CELLS = ("tsk_pump", "tsk_clockgen", "tsk_drivers")
RAIL_CELLS = PUMP_CELLS + ("tsk_divider",)
COMPARATOR_FIGURES = ("offset_mv", "divider_ratio", "t_strobe_ns", "t_decide_ns", "i_vout_na")
PUMP_FIGURES = ("vout_low_v", "vout_high_v", "iout_low_ua", "iout_high_ua")
RAIL_FIGURES = ("c_rail_pf", "i_rest_low_na", "i_rest_high_na")
LANDING_DELAYS_NS = tuple(range(0, 501, 25))


@dataclass(frozen=True)
class Sources:
    """signoff's header and cells for one run, and where shared runs are kept."""
    header: str
    cells: str
    shared: Path
    seeded: bool

    @classmethod
    def from_environment(cls):
        run_folder = Path(spice.environment("SIGNOFF_DIR"))
        header = Path(spice.environment("SIGNOFF_HEADER")).read_text()
        cells = Path(spice.environment("SIGNOFF_NETLIST")).read_text()

        return cls(header, cells, shared_folder(run_folder), bool(os.environ.get("SIGNOFF_SEED")))

    @property
    def own(self):
        """This run's header: its mismatch sample, or the corner as every nominal run has it."""
        return self.header if self.seeded else self.nominal()

    def nominal(self, **parameters):
        """The corner without mismatch, with some parameters set."""
        header, _ = spice.nominal_header(self.header)
        for name, value in parameters.items():
            header = spice.with_parameter(header, name, value)
        return header


def shared_folder(run_folder):
    """Where the runs of one sign-off keep what they share.

    In build/signoff/NAME every bench's runs and every planted fault's runs
    share it, so a fault's run finds the runs that its patch does not change.
    Elsewhere, as under signoff sim --out, the runs of one call share it.
    """
    run_folder = Path(run_folder).resolve()
    for folder in run_folder.parents:
        if folder.parent.name == "signoff" and folder.parent.parent.name == "build":
            return folder / "shared"
    return run_folder.parent.parent / "shared"


def block_run(sources, name, header, cell_names, bench, includes=()):
    """A bench deck on some cells, run once for each distinct deck; its log and folder."""
    cells = spice.subcircuits(sources.cells, cell_names)
    body = spice.bench_body(bench)
    bare = "\n".join(line for line in header.splitlines() if not line.startswith("*"))
    texts = [bare, cells, body] + [Path(path).read_text() for path in includes]

    def compute(folder):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(cells)
        text = spice.deck(f"Tayskip {name}", folder / "header.spice", folder / "cells.spice", body)
        return spice.run(text, folder, "run")

    return spice.shared(sources.shared, name, texts, compute)


# COMPARATOR
# The comparator bench and the model's samples run the same deck, so each
# mismatch sample's comparator is simulated once.

def comparator_log(sources, header=None):
    log, _ = block_run(sources, "comparator", header or sources.own, COMPARATOR_CELLS,
                       BENCHES / "comparator.sp", [FIXTURES])
    return log


def comparator(sources, noise):
    values = spice.figures(comparator_log(sources), COMPARATOR_FIGURES, "comparator")
    return Comparator(offset=values["offset_mv"] * 1e-3, strobe_delay=values["t_strobe_ns"] * 1e-9,
                      supply_current=values["i_vout_na"] * 1e-9, noise=noise), values


# PUMP AND RAIL
# Both at the corner without mismatch, which changes them little.

def pump(sources, vin):
    log, _ = block_run(sources, f"pump_{vin:g}", sources.nominal(vdd=f"{vin:g}"), PUMP_CELLS,
                    BENCHES / "model_pump.sp", [FIXTURES, SOLVER, PUMP_BLOCK])
    names = PUMP_FIGURES + tuple(f"landed_{delay}" for delay in LANDING_DELAYS_NS)
    values = spice.figures(log, names, f"pump at {vin:g} V")
    landing = tuple((delay * 1e-9, values[f"landed_{delay}"]) for delay in LANDING_DELAYS_NS)
    return Pump(vin=vin, levels=(values["vout_low_v"], values["vout_high_v"]),
                currents=(values["iout_low_ua"] * 1e-6, values["iout_high_ua"] * 1e-6),
                landing=landing)


def rail(sources):
    log, _ = block_run(sources, "rail", sources.nominal(), RAIL_CELLS, BENCHES / "model_rail.sp",
                    [FIXTURES, SOLVER, PUMP_BLOCK])
    values = spice.figures(log, RAIL_FIGURES, "rail")
    rest = 0.5 * (values["i_rest_low_na"] + values["i_rest_high_na"]) * 1e-9
    return Rail(capacitance=values["c_rail_pf"] * 1e-12, rest_current=rest)
