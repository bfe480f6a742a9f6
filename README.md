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

The figures below come from `.ci/run` on a clean clone of commit 888f975 (`signoff run signoff/tayskip.toml`). The comparator and the divider are their extracted layouts, and the pump, clock generator and drivers their schematics. That run ended in SIGNOFF FAIL, because 3 of the 90 comparator offset samples ended their search with a bracket wider than 0.5 mV and gave no value. The offset bench now takes ten decisions in place of eight, and its figures below come from `signoff sim signoff/tayskip.toml comparator --samples 30` after that change. A whole `.ci/run` of the final commit was not completed. The limits are the specification's. The loop model is not built yet, so its three rows stand open in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Conditions |
|---|---|---|---|---|---|
| mean_output, V | 1.155 to 1.245 | 1.201 to 1.221 | 1.202 to 1.226 | 1.196 to 1.216 | vin 0.5 and 0.65 V, load 0 and 4 uA |
| ripple, mV | at most 120 | 55.8 to 105.3 | 59.0 to 115.7 | 60.2 to 100.5 | as above |
| gate_oxide, V | at most 1.32 | 1.296 | 1.301 | 1.273 | as above, worst device |
| well_forward_bias, V (own row) | at most 0.3 | -0.176 | -0.230 | -0.037 | as above; negative is reverse bias |
| efficiency, % | at least 30 | 38.9 | 40.8 | 34.9 | vin 0.55 V, 4 uA |
| efficiency_typical, % (stretch) | at least 42 | 38.9, missed | | | vin 0.55 V, 4 uA |
| noload_power, uW | at most 6 | 2.22 and 2.94 | | | vin 0.5 and 0.65 V, no load |
| startup_time, us | at most 200 | 33.3 | 74.9 | 31.7 | vin 0.5 V, 4 uA, from zero |
| regulates_typical and regulates, V | 1.155 to 1.245 | 1.198 | 1.192 | 1.195 | as above |
| free_running_start, us (stretch) | at most 200 | not reached in 205 us (highest vout 1.131 V), missed | | | vin 0.42 V, 4 uA |
| comparator_offset, mV | sigma at most 4 | 1.98 | 1.80 | 2.18 | 30 mismatch samples, extracted |
| divider_resistance, MOhm | at least 10 | 15.99 | 21.26 | 10.82 | extracted |

The divider bench also prints the kickback left on vdiv at the next strobe (residual_mv): 3.89 mV at tt, 2.27 mV at slow_cold and 5.55 mV at fast_hot, against 0.5 mV wanted (pending divider_kickback). The drawn blocks' own configurations ended in SIGNOFF PASS in that run: signoff/tsk_divider.toml (DRC, LVS, divider_resistance, and the planted layout fault caught by LVS) and signoff/tsk_comparator.toml (DRC, LVS, decision_time of 2 to 3.5 ns against 100 ns).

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

## Tools

- ngspice with the OSDI models of the IHP SG13G2 kit, found under $PDK_ROOT.
- xschem, for the top-level netlist.
- Magic, with the kit's device generators, for the layouts, and netgen and KLayout with the kit's decks, which signoff runs for DRC and LVS. The layout scripts need a Python with the klayout module ($PYTHON_EXE).
- Python 3 with numpy and pytest, which .ci/run installs with pip into build/venv.
- make, git and rsync, which .ci/run installs with apt when they are missing.
- signoff, the project's sign-off tool. `signoff run signoff/tayskip.toml` judges every row of the specification, and signoff/tsk_comparator.toml and signoff/tsk_divider.toml judge the drawn blocks. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending, which CI prints.

.ci/run installs what it uses, builds, runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Run times

From the clean-clone `.ci/run` of commit 888f975 on 8 cores, each run on one thread:

| Bench | Runs | Time |
|---|---|---|
| regulation | 15 whole-circuit runs of 60 us | 79 CPU-minutes, at most 6.7 minutes a run |
| startup | 4 whole-circuit runs | 41 CPU-minutes, 21 minutes for the run at 0.42 V, which ran 205 us |
| comparator | 90 mismatch samples of eight decisions | 29 CPU-minutes, now ten decisions, about a quarter more |
| divider, faults, drawn blocks | 3 runs, two faults, DRC, LVS and extraction | a few minutes |

The whole `.ci/run` took 32 minutes of wall time and about 155 CPU-minutes, measured from the run folders; the script's own CPU line printed zero in that run and now reads the shell's times from a file. The wall time was 2 minutes over the 30-minute aim, because the run at 0.42 V started late. The start-up bench is now listed first, so that run starts at once; this was not timed again. On 2 cores the same work takes about 80 minutes.

## Documents

- doc/sizing.md: the stage sizing and its model.
- doc/comparator.md and doc/divider.md: the two blocks that set the threshold.
- doc/whole_circuit.md: the whole-circuit benches, their solver settings and the design failures met on the way.
- doc/layout.md: the floorplans, the matching and the layout sign-off.
- doc/crossings.md: the pump bench and the block benches at the crossing corners.
- doc/design_review.rst: the cases of the design review and what covers each.
