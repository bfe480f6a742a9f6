# Tayskip

Tayskip is a fully integrated step-up converter in IHP SG13G2. It takes 0.5 to 0.65 V from a small photovoltaic cell and holds a regulated 1.2 V rail at up to 4 uA, from 0 to 70 C, with no inductor and its 200 pF output capacitor on chip. A three-stage charge pump in two branches, clocked half a period apart, boosts the cell voltage. Each charge-transfer switch is a pair: one gate is boosted from vin, so the pump starts from a dark rail, and the other from the output rail, so it carries the regulated current once the rail is up. A comparator samples the divided rail once a clock period and gates the pump clock (skip mode).

Every block is on transistors. The comparator and the divider are drawn in Magic and checked with the kit's KLayout DRC and netgen LVS, and every whole-circuit run simulates their extracted netlists. The pump, the clock generator and the drivers are schematics, with estimated wire loads.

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

Every figure below comes from the schematic netlists, simulated in ngspice with the kit's models by `.ci/run` (`signoff run signoff/tayskip.toml`) on a clean clone. That run ended in SIGNOFF FAIL: the divider bench's transient stopped at fast_hot with a time step too small, so divider_resistance and the planted fault had no value there. The bench now uses the solver settings of the other benches, and its divider_resistance figures below come from `signoff sim signoff/tayskip.toml divider` at each corner after that fix. A whole `.ci/run` of the fixed commit was not completed in this session. The limits are the specification's. The loop model is not built yet, so its three rows stand open in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Conditions |
|---|---|---|---|---|---|
| mean_output, V | 1.155 to 1.245 | 1.190 to 1.216 | 1.190 to 1.227 | 1.186 to 1.214 | vin 0.5 and 0.65 V, load 0 and 4 uA |
| ripple, mV | at most 120 | 39.4 to 64.7 | 40.7 to 75.1 | 36.3 to 69.7 | as above |
| gate_oxide, V | at most 1.32 | 1.260 | 1.276 | 1.263 | as above, worst device |
| efficiency, % | at least 30 | 40.7 | 42.1 | 35.6 | vin 0.55 V, 4 uA |
| efficiency_typical, % (stretch) | at least 42 | 40.7, missed | | | vin 0.55 V, 4 uA |
| noload_power, uW | at most 6 | 1.71 and 2.40 | | | vin 0.5 and 0.65 V, no load |
| startup_time, us | at most 200 | 32.7 | 71.5 | 31.2 | vin 0.5 V, 4 uA, from zero |
| regulates_typical and regulates, V | 1.155 to 1.245 | 1.198 | 1.203 | 1.193 | as above |
| free_running_start, us (stretch) | at most 200 | not reached in 100 us, missed | | | vin 0.42 V, 4 uA |
| comparator_offset, mV | sigma at most 4 | 2.08 | 1.80 | 2.76 | 30 mismatch samples |
| divider_resistance, MOhm | at least 10 | 15.99 | 21.26 | 10.82 | |

At 0.65 V and no load the skip bursts come seldom, so the regulation window held only two burst starts at slow_cold and three at tt, and the means there rest on one and two whole bursts.

`make startup-forced`, which starts from vout = 0.3 V with the latch written to 'above', reached 1.155 V after 87.5 us at slow_cold and 27.8 us at tt, and then held a mean of 1.200 V and 1.201 V (`signoff sim`, vin 0.5 V, 4 uA, schematic).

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
| tsk_comparator | ip/tsk_comparator.sp, layout/tsk_comparator.tcl | level shifter, strobe delay, StrongARM with 4 pF on vref, synchronising latch, rail detector and start-up gate; drawn, 16,431 um2 |
| tsk_divider | ip/tsk_divider.sp, layout/tsk_divider.tcl | 16 MOhm rhigh string with its tap vdiv and a capacitive divider of about 4 pF; drawn, 21,744 um2 |

The top level ip/tayskip.sch joins the five blocks and holds no devices of its own. `make` netlists it with xschem into build/ip/tayskip.spice, which the whole-circuit benches include.

## Commands

```
make typical    # start-up and regulation at the typical corner
make test       # the pytest suite: python3 -m pytest -q tests
```

`make` netlists the top level, prints the stage-sizing table and builds the layouts into build/layout/. `make signoff` runs the whole-circuit sign-off. These targets are not part of CI:

- `make startup-forced` starts the converter from vout = 0.3 V with the latch forced to 'above' at slow_cold and tt.
- `make pump` runs the pump bench at the three corners.
- `make crossings` runs the comparator, divider and pump benches at the crossing corners of crossings/tayskip_crossings.toml (doc/crossings.md).
- `make layout-png` makes the layout pictures in doc/.

## Tools

- ngspice with the OSDI models of the IHP SG13G2 kit, found under $PDK_ROOT.
- xschem, for the top-level netlist.
- Magic, with the kit's device generators, for the layouts, and netgen and KLayout with the kit's decks, which signoff runs for DRC and LVS. The layout scripts need a Python with the klayout module ($PYTHON_EXE).
- Python 3 with numpy and pytest, which .ci/run installs with pip into build/venv.
- make, git and rsync, which .ci/run installs with apt when they are missing.
- signoff, the project's sign-off tool. `signoff run signoff/tayskip.toml` judges every row of the specification, and signoff/tsk_comparator.toml and signoff/tsk_divider.toml judge the drawn blocks. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending, which CI prints.

.ci/run installs what it uses, builds, runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Run times

| Bench | Runs | Time of one run |
|---|---|---|
| regulation | 15 whole-circuit runs of 60 us | 12 to 23 minutes on one thread, eight side by side |
| startup | 4 whole-circuit runs, up to 100 us | 18 to 28 minutes (28 at slow_cold and at 0.42 V) |
| comparator | 90 mismatch samples | about 30 s of one thread each |
| divider | 3 runs | a few seconds (timed under `signoff sim`) |

The whole `.ci/run` took 62 minutes of wall time and 357 minutes of CPU on 8 cores.

## Documents

- doc/sizing.md: the stage sizing and its model.
- doc/comparator.md and doc/divider.md: the two blocks that set the threshold.
- doc/whole_circuit.md: the whole-circuit benches, their solver settings and the design failures met on the way.
- doc/layout.md: the floorplans, the matching and the layout sign-off.
- doc/crossings.md: the pump bench and the block benches at the crossing corners.
- doc/design_review.rst: the cases of the design review and what covers each.
