# Tayskip

Tayskip is a fully integrated step-up converter in IHP SG13G2. It takes 0.5 to 0.65 V from a small photovoltaic cell and holds a regulated 1.2 V rail at up to 4 uA, from 0 to 70 C, with no inductor and its 200 pF output capacitor on chip. A three-stage charge pump in two branches, clocked half a period apart, boosts the cell voltage. Each charge-transfer switch is a pair: one gate is boosted from vin, so the pump starts from a dark rail, and the other from the output rail, so it carries the regulated current once the rail is up. A comparator samples the divided rail once a clock period and gates the pump clock (skip mode).

This is a first cut on transistors. Every block is a schematic and nothing is drawn yet.

```
 vin ─┬──────────────────────────────────────────────┬───────────────────────┐
      │                                              │                       │
 clk ─┼─►[gate]──pclk──►[clock generator]──A,B────►[drivers]══►[pump A/B, 3 stages]══► vout ─┬─ 200 pF
      │    ▲ vin domain     vin domain               vin + vout        cap_cmim, sg13_lv       │
      │    │ held decision                                                                   │
      └────┴──[comparator: level shifter, StrongARM, latch]◄── vdiv ──[divider, rhigh]◄──────┘
             vout domain                      ▲ vref 0.6 V
```

## Results

The results table follows the first whole sign-off run.

## Ports

| Port | Kind | Level | Function |
|---|---|---|---|
| vin | supply in | 0.5 to 0.65 V | cell input; powers the gate, clock generator and input-side drivers |
| vout | supply out | 1.2 V | regulated rail, 0 to 4 uA load |
| vss | ground | 0 V | substrate and return |
| clk | input | vin swing, 1 MHz, 50 % | pump and comparator clock |
| vref | input | 0.6 V | reference from a 100 kOhm source |

## Blocks

| Block | File | Contents |
|---|---|---|
| tsk_pump | ip/tsk_pump.sp | two branches of three 16 pF stages, the switch pairs with their clamps, boost capacitors and well selectors, and the 200 pF output capacitor |
| tsk_clockgen | ip/tsk_clockgen.sp | non-overlapping four-phase clocks for branch A, and the same phases half a period later for branch B |
| tsk_drivers | ip/tsk_drivers.sp | drivers of the stage capacitors and of the vin boost capacitors, level shifters and drivers of the vout boost capacitors |
| tsk_comparator | ip/tsk_comparator.sp | level shifter, strobe delay, StrongARM with 4 pF on vref, synchronising latch, rail detector and start-up gate |
| tsk_divider | ip/tsk_divider.sp | 16 MOhm rhigh string with its tap vdiv and a capacitive divider of about 4 pF |

The top level ip/tayskip.sch joins the five blocks and holds no devices of its own. `make` netlists it with xschem into build/ip/tayskip.spice, which the whole-circuit benches include.

## Commands

```
make typical    # start-up and regulation at the typical corner
make test       # the pytest suite: python3 -m pytest -q tests
```

`make` netlists the top level and prints the stage-sizing table. `make signoff` runs the whole sign-off. `make startup-forced` starts the converter from vout = 0.3 V with the latch forced to 'above' at slow_cold and tt; it is not part of CI.

## Tools

- ngspice with the OSDI models of the IHP SG13G2 kit, found under $PDK_ROOT.
- xschem, for the top-level netlist.
- Python 3 with numpy and pytest, which .ci/run installs with pip into build/venv.
- make, git and rsync, which .ci/run installs with apt when they are missing.
- signoff, the project's sign-off tool. `signoff run signoff/tayskip.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending, which CI prints.

.ci/run installs what it uses, builds, runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Run times

The run times follow the first whole sign-off run.

## Documents

- doc/sizing.md: the stage sizing and its model.
- doc/comparator.md and doc/divider.md: the two blocks that set the threshold.
- doc/whole_circuit.md: the whole-circuit benches, their solver settings and the design failures met on the way.
- doc/design_review.rst: the cases of the design review and what covers each.
