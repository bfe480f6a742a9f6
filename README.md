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

The figures below come from `.ci/run` on a clean clone of commit ca0dcf7 (`signoff run signoff/tayskip.toml`), which ended in SIGNOFF OPEN with only the loop model's three rows open. The comparator and the divider are their extracted layouts, and the pump, clock generator and drivers their schematics, with the kit's isolbox on the pump's deep n-wells. The limits are the specification's. The loop model is not built yet, so its three rows stand open in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Conditions |
|---|---|---|---|---|---|
| mean_output, V | 1.155 to 1.245 | 1.195 to 1.227 | 1.197 to 1.231 | 1.190 to 1.221 | vin 0.5 and 0.65 V, load 0 and 4 uA |
| ripple, mV | at most 120 | 65.6 to 103.7 | 76.8 to 108.4 | 52.4 to 99.0 | as above |
| gate_oxide, V | at most 1.32 | 1.308 | 1.307 | 1.275 | as above, worst device |
| well_forward_bias, V (own row) | at most 0.3 | -0.176 | -0.240 | -0.053 | as above; negative is reverse bias |
| efficiency, % | at least 30 | 38.5 | 40.2 | 34.1 | vin 0.55 V, 4 uA |
| efficiency_typical, % (stretch) | at least 42 | 38.5, missed | | | vin 0.55 V, 4 uA |
| noload_power, uW | at most 6 | 2.37 and 3.16 | | | vin 0.5 and 0.65 V, no load |
| startup_time, us | at most 200 | 32.7 | 48.3 | 32.1 | vin 0.5 V, 4 uA, from zero |
| regulates_typical and regulates, V | 1.155 to 1.245 | 1.195 | 1.195 | 1.186 | as above |
| free_running_start, us (stretch) | at most 200 | not reached in 205 us (highest vout 1.129 V), missed | | | vin 0.42 V, 4 uA |
| comparator_offset, mV | sigma at most 4 | 2.04 | 1.92 | 2.51 | 30 mismatch samples, extracted |
| divider_resistance, MOhm | at least 10 | 15.99 | 21.26 | 10.82 | extracted |

The thinnest margin is gate_oxide, 12 mV under the limit at tt with vin 0.65 V and no load. The worst device there is the comparator's strobe NAND PMOS on high_bar, gate to drain. The divider bench also prints the kickback left on vdiv at the next strobe (residual_mv): -0.07 mV at tt, 0.07 mV at slow_cold and -0.20 mV at fast_hot, within the 0.5 mV wanted. The comparator's strobe follows half of branch B's last packet at every corner (doc/crossings.md). At vin 0.42 V the pump delivers 4.67 uA into 1.155 V at tt (`signoff sim signoff/tayskip.toml pump --corner tt --at vdd=0.42`, run with the deep n-wells as capacitors), short of the 4 uA load and the rail's own current of about 1.2 uA (the comparator's 1.12 uA in its bench at tt and the divider's 75 nA), so the free-running start stops at 1.13 V.

The drawn blocks' own configurations ended in SIGNOFF PASS in that run: signoff/tsk_divider.toml (DRC, LVS, divider_resistance, and the planted layout fault caught by LVS) and signoff/tsk_comparator.toml (DRC, LVS, decision_time of 1.95 to 3.64 ns against 100 ns).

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
| tsk_pump | ip/tsk_pump.sp | two branches of three 16 pF stages, the switch pairs with their clamps, boost capacitors, well selectors and the kit's isolbox on each deep n-well, and the 200 pF output capacitor |
| tsk_clockgen | ip/tsk_clockgen.sp | non-overlapping four-phase clocks for branch A, and the same phases half a period later for branch B |
| tsk_drivers | ip/tsk_drivers.sp | drivers of the stage capacitors and of the vin boost capacitors, level shifters and drivers of the vout boost capacitors |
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
- signoff, the project's sign-off tool. `signoff run signoff/tayskip.toml` judges every row of the specification, and signoff/tsk_comparator.toml and signoff/tsk_divider.toml judge the drawn blocks. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending, which CI prints.

.ci/run installs what it uses, builds, runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Run times

From the clean-clone `.ci/run` of commit ca0dcf7 on 8 cores, each simulation on one thread:

| Bench | Runs | Time |
|---|---|---|
| regulation | 15 whole-circuit runs of 60 us | 75 CPU-minutes, at most 6.3 minutes a run |
| startup | 4 whole-circuit runs | 33 CPU-minutes, 17.7 minutes for the run at 0.42 V, which ran 205 us |
| comparator | 90 mismatch samples of ten decisions | 43 CPU-minutes, at most 42 s a sample |
| divider, faults, drawn blocks | 3 runs, two faults, DRC, LVS and extraction | a few minutes |

The whole `.ci/run` took 28 minutes of wall time and 155 CPU-minutes (the shell's times of its children). The run at 0.42 V sets the wall time, because sign-off starts it as the 19th of its simulations, 9.3 minutes in. On 2 cores the same work would take about 80 minutes, an estimate from the CPU total. The run of commit 6792f01, with the deep n-wells as capacitors, took 27 minutes and 146 CPU-minutes.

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
