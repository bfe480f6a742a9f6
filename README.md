# Tayskip

Tayskip is a fully integrated step-up converter in IHP SG13G2. It takes 0.5 to 0.65 V from a small photovoltaic cell and holds a regulated 1.2 V rail at up to 4 uA, from 0 to 70 C, with no inductor and its 200 pF output capacitor on chip. A three-stage charge pump in two branches, clocked half a period apart, boosts the cell voltage. Each charge-transfer switch is a pair: one gate is boosted from vin, so the pump starts from a dark rail, and the other from the output rail, so it carries the regulated current once the rail is up. A comparator samples the divided rail once a clock period and gates the pump clock (skip mode).

Every block is on transistors. All five blocks are drawn in Magic and checked with the kit's KLayout DRC and netgen LVS, and every whole-circuit run simulates their extracted netlists. Two checks of the pump stay open in signoff/pending. Its MIM area is above the most that the kit recommends for a chip, and signoff cannot run LVS on a cell with an isolbox, so the match of the pump's own extracted netlist with the schematic stands in (doc/layout.md, section Pump). The top level is not drawn, so the wiring between the blocks is in no simulation. A cycle-by-cycle loop model in model/, fed by block simulations at each corner, covers the input voltages and loads between the whole-circuit points, load steps of milliseconds and the spread of the mean over mismatch.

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

The figures below come from `.ci/run` on a clean clone of commit 7886caf (`signoff run signoff/tayskip.toml`), which ended in SIGNOFF PASS. In that run the comparator and the divider were their extracted layouts, and the pump, clock generator and drivers were still schematics, the pump and drivers with estimated wire loads and the pump with the kit's isolbox on its deep n-wells. The clean-clone run of commit 597f780, which adds the datasheet and a change of the order in which the model's runs start their shared simulations, gave the same values.csv and also ended in SIGNOFF PASS. Rows marked model come from the loop model (doc/model.md), fed by block simulations of the same netlists at each corner. The limits are the specification's. The datasheet (doc/datasheet.md) gives the same run as minimum, typical and maximum, with the curves.

| Row | Limit | tt | slow_cold | fast_hot | Conditions |
|---|---|---|---|---|---|
| mean_output, V | 1.155 to 1.245 | 1.184 to 1.217 | 1.183 to 1.219 | 1.184 to 1.214 | vin 0.5 and 0.65 V, load 0 and 4 uA |
| ripple, mV | at most 120 | 37.5 to 72.4 | 35.4 to 75.6 | 35.5 to 74.3 | as above |
| gate_oxide, V | at most 1.32 | 1.282 | 1.273 | 1.260 | as above, worst device |
| well_forward_bias, largest forward bias of a pump p-well or of the substrate against its deep n-well, V (own row) | at most 0.3 | -0.178 | -0.256 | -0.064 | as above; negative is reverse bias |
| efficiency, % | at least 30 | 37.1 | 38.5 | 33.6 | vin 0.55 V, 4 uA |
| efficiency_typical, % (stretch) | at least 42 | 37.1, missed | | | vin 0.55 V, 4 uA |
| noload_power, uW | at most 6 | 2.76 and 3.44 | | | vin 0.5 and 0.65 V, no load |
| startup_time, us | at most 200 | 32.7 | 48.3 | 32.1 | vin 0.5 V, 4 uA, from zero |
| regulates_typical and regulates, V | 1.155 to 1.245 | 1.195 | 1.195 | 1.186 | as above |
| free_running_start, us (stretch) | at most 200 | not reached in 205 us, missed | | | vin 0.42 V, 4 uA |
| comparator_offset, mV | sigma at most 4 | 2.04 | 1.92 | 2.51 | 30 mismatch samples, extracted |
| divider_resistance, MOhm | at least 10 | 15.99 | 21.26 | 10.82 | extracted |
| offset_spread_low, V (model) | at least 1.125 | 1.173 | 1.166 | 1.164 | lowest mean over vin and load, less 3 sigma of 30 samples |
| offset_spread_high, V (model) | at most 1.275 | 1.232 | 1.231 | 1.234 | highest mean, plus 3 sigma |
| model_rail_peak, V (model, own row) | at most 1.32 | 1.268 | 1.267 | 1.270 | highest vout, plus 3 sigma |
| model_mean_low and model_mean_high, V (model, own rows) | 1.155 to 1.245 | 1.180 to 1.219 | 1.179 to 1.219 | 1.180 to 1.218 | nominal, vin 0.5 to 0.65 V, load 0 to 4 uA |
| model_agreement, mV | at most 8 | 4.18 | 3.41 | 0.08 | model against transistors, corner's vin, 4 uA |

In that run the regulation bench rested the clock for 40 us with vout held, because the divider's tap came up 5 % low from the bench's start and biased the earlier figures (doc/whole_circuit.md, section Design failures). That lowered the means by up to 20 mV and the ripple and gate oxide figures with them. The thinnest margin was model_agreement at tt, 4.2 mV of 8 mV. The free-running start at 0.42 V stops at 1.13 V because the pump delivers 4.67 uA into 1.155 V there (`signoff sim signoff/tayskip.toml pump --corner tt --at vdd=0.42`, run with the deep n-wells as capacitors), short of the 4 uA load and the rail's own current of about 1.2 uA.

The two blocks then drawn had configurations of their own, which ended in SIGNOFF PASS in that run: signoff/tsk_divider.toml (DRC, LVS, divider_resistance, and the planted layout fault caught by LVS) and signoff/tsk_comparator.toml (DRC, LVS, decision_time of 1.95 to 3.64 ns against 100 ns). Both planted circuit faults were caught: divider_lower_string_length by divider_resistance and divider_bottom_units_short by model_mean_high.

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
| tsk_pump | ip/tsk_pump.sp, layout/tsk_pump.tcl | two branches of three 16 pF stages, the switch pairs with their clamps, boost capacitors, well selectors and the kit's isolbox on each deep n-well, and the 200 pF output capacitor; drawn, 270,571 um2 |
| tsk_clockgen | ip/tsk_clockgen.sp, layout/tsk_clockgen.tcl | non-overlapping four-phase clocks for branch A, and the same phases half a period later for branch B; drawn, 7,522 um2 |
| tsk_drivers | ip/tsk_drivers.sp, layout/tsk_drivers.tcl | drivers of the stage capacitors and of the vin boost capacitors, level shifters and drivers of the vout boost capacitors; drawn, 10,548 um2 |
| tsk_comparator | ip/tsk_comparator.sp, layout/tsk_comparator.tcl | level shifter, strobe delay, StrongARM with 4 pF on vref, synchronising latch, rail detector and start-up gate; drawn, 16,736 um2 |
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
- `make curves` runs the regulation bench at tt over vin 0.5, 0.55 and 0.65 V and loads 0 to 4 uA in steps of 1 uA, for the datasheet's curves.
- `make twins` runs the pump, regulation and start-up benches at tt and 0.5 V on a copy of the project with the output twins held off (benches/variants/input_twins_alone.patch), and the pump bench on the project.
- `make datasheet-plots` makes the datasheet's pictures in doc/ with doc/plots.py from a sign-off run and the two targets above. It needs matplotlib (doc/requirements.txt).

## Tools

- ngspice with the OSDI models of the IHP SG13G2 kit, found under $PDK_ROOT.
- xschem, for the top-level netlist.
- Magic, with the kit's device generators, for the layouts, and netgen and KLayout with the kit's decks, which signoff runs for DRC and LVS. The layout scripts need a Python with the klayout module ($PYTHON_EXE).
- Python 3 with numpy and pytest, which .ci/run installs with pip into build/venv. doc/plots.py also needs matplotlib, which CI does not use.
- make, git and rsync, which .ci/run installs with apt when they are missing.
- signoff, the project's sign-off tool. `signoff run signoff/tayskip.toml` judges every row of the specification, and signoff/tsk_pump.toml, tsk_clockgen.toml, tsk_drivers.toml, tsk_comparator.toml and tsk_divider.toml judge the drawn blocks. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending, which CI prints.

.ci/run installs what it uses, builds, runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Run times

From the clean-clone `.ci/run` of commit 7886caf on 8 cores, each simulation on one thread. The times are the run folders' spans, on a machine running up to 19 simulations at once, so they are wall time under load, not CPU time:

| Bench | Runs | Time |
|---|---|---|
| regulation | 15 whole-circuit runs of 80 us, 40 us of them at rest | 12.6 to 15.9 minutes a run, all 15 started at once |
| startup | 4 whole-circuit runs | 17.9 minutes for the run at 0.42 V, which ran 205 us |
| comparator | 90 mismatch samples of ten decisions, and 6 nominal runs | 0.4 to 1.5 minutes a run |
| model | 90 samples and 6 nominal runs, which share the comparator's samples, the regulation bench's three points at 4 uA, and one pump, rail and noise run a corner | 0.9 to 1.0 minutes a pump run, seconds for the rail, the noise and the loop |
| divider, faults, drawn blocks | 3 runs, two faults, DRC, LVS and extraction | faults 35 s, DRC about 90 s a block |

The whole `.ci/run` took 28 min 34 s of wall time and 169 CPU-minutes (the shell's times of its children, 167.7 user and 1.0 system). The run of commit 597f780 took 23 min 27 s and 166 CPU-minutes, because a corner's first model runs now start its pump, rail and noise runs side by side. On 2 cores the same work would take about 85 minutes, an estimate from the CPU total, not a run. In those runs .ci/run let sign-off run 2.5 simulations a core, at most 19, and the project's command benches lowered their priority, so the start-up run at 0.42 V, the 19th simulation, started at once and kept a whole core. The run of commit 5640706, with 8 simulations at once and a 50 us rest, took 36 min 37 s and 199 CPU-minutes.

## Documents

- doc/datasheet.md: the datasheet, with its curves and the porting note.
- doc/model.md: the loop model and its sign-off bench.
- doc/noise.md: the comparator's input noise, an estimate from .noise.
- doc/sizing.md: the stage sizing and its model.
- doc/comparator.md and doc/divider.md: the two blocks that set the threshold.
- doc/whole_circuit.md: the whole-circuit benches, their solver settings and the design failures met on the way.
- doc/layout.md: the floorplans, the matching and the layout sign-off.
- doc/crossings.md: the pump bench and the block benches at the crossing corners.
- doc/design_review.rst: the cases of the design review and what covers each.
