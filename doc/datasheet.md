# Tayskip datasheet

Tayskip is a fully integrated step-up converter in IHP SG13G2. It takes 0.5 to 0.65 V from a small photovoltaic cell and holds a regulated 1.2 V rail at up to 4 uA, from 0 to 70 C. It needs no inductor and no external part: the 200 pF output capacitor is on chip. A three-stage charge pump in two branches, clocked half a period apart, boosts the cell voltage, and a comparator samples the divided rail once a clock period and skips the pump's clock while the rail is high.

All five blocks are drawn in Magic, and the whole-circuit benches simulate their extracted netlists. The top level is not drawn, so the wiring between the blocks is in no simulation. Every figure in this sheet names its source and the run that made it. Every simulation named here was run before the pump, clock generator and drivers were drawn, so in this sheet extracted means the comparator and divider extracted from their layouts, with the pump, clock generator and drivers as schematics, the pump and drivers with estimated wire loads. Model means the loop model of doc/model.md, fed by block simulations of the same netlists at the same corner. The corners are tt (0.55 V, 27 C), slow_cold (ss, 0.5 V, 0 C, slow passives) and fast_hot (ff, 0.65 V, 70 C, fast passives).

## Block diagram

```
 vin ─┬──────────────────────────────────────────────┬───────────────────────┐
      │                                              │                       │
 clk ─┼─►[gate]──pclk──►[clock generator]──A,B────►[drivers]══►[pump A/B, 3 stages]══► vout ─┬─ 200 pF
      │    ▲ vin domain     vin domain               vin + vout        cap_cmim, sg13_lv       │
      │    │ held decision                                                                   │
      └────┴──[comparator: level shifter, StrongARM, latch]◄── vdiv ──[divider, rhigh]◄──────┘
             vout domain                      ▲ vref 0.6 V
```

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| vin | supply in | 0.5 to 0.65 V | cell input; powers the gate, clock generator and input-side drivers |
| vout | supply out | 1.2 V | regulated rail, 0 to 4 uA load |
| vss | ground | 0 V | substrate and return |
| clk | input | vin swing, 1 MHz, 50 % | pump and comparator clock |
| vref | input | 0.6 V | reference, from a source of up to 100 kOhm |

## Operation

Each clock edge of an enabled period moves one packet of charge into vout: branch A's after the rising edge and branch B's after the falling edge. The comparator's strobe fires a delay after the falling edge, once branch B's packet has landed, and compares vdiv with vref. An 'above' decision is held by a latch and skips the whole next period, so the pump clock carries only whole pulses. The mean output therefore sits above the threshold by about half the overshoot of a burst, which grows with the input voltage and falls with the load.

Each charge-transfer switch is a pair of twins. The input twin's gate is lifted from vin and carries the start from a dark rail. The output twin's gate is lifted from vout and carries the current once the rail is up. A rail detector holds the latch at 'below' until vout can be resolved, so the converter starts from zero without help.

## Electrical characteristics

The figures come from the clean-clone sign-off of commit 7886caf (`.ci/run`, `signoff run signoff/tayskip.toml`, which ended in SIGNOFF PASS), unless a row names another run. Minimum and maximum are over the three corners and the conditions given, and typical is tt.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Mean output, V | vin 0.5 and 0.65 V, load 0 and 4 uA | 1.1825 | 1.1839 to 1.2165 | 1.2185 | 1.155 to 1.245 | extracted |
| Output ripple, mV peak to peak | as above | 35.4 | 37.5 to 72.4 | 75.6 | at most 120 | extracted |
| Efficiency, % | vin 0.55 V, 4 uA | 33.6 | 37.1 | 38.5 | at least 30 (42 stretch, missed) | extracted |
| No-load input power, uW | vin 0.5 and 0.65 V, tt only | | 2.76 and 3.44 | | at most 6 | extracted |
| Start-up time from zero, us | vin 0.5 V, 4 uA | 32.1 | 32.7 | 48.3 | at most 200 | extracted |
| Mean output after start-up, V | as above | 1.1856 | 1.1952 | 1.1954 | 1.155 to 1.245 | extracted |
| Free-running start, us | vin 0.42 V, 4 uA, tt only | | not reached in 205 us | | at most 200 (stretch, missed) | extracted |
| Highest gate voltage of any MOS device, V | regulation, vin 0.5 and 0.65 V, load 0 and 4 uA | | 1.282 | 1.282 | at most 1.32 | extracted |
| Largest forward bias of a pump p-well or of the substrate against its deep n-well, V | as above | | -0.178 | -0.064 | at most 0.3 (own row) | extracted |
| Comparator offset sigma, mV | 30 mismatch samples | 1.92 | 2.04 | 2.51 | at most 4 | extracted |
| Comparator decision time, ns | strobe to resolved output | 1.95 | 2.47 | 3.64 | | extracted, signoff/tsk_comparator.toml |
| Divider resistance, MOhm | | 10.82 | 15.99 | 21.26 | at least 10 | extracted |
| Mean output over the range, V | vin 0.5 to 0.65 V, load 0 to 4 uA, nominal | 1.1791 | 1.1798 to 1.2188 | 1.2188 | 1.155 to 1.245 (own rows) | model |
| Lowest mean less 3 sigma, V | 30 mismatch samples of comparator and divider | 1.1642 | 1.1732 | 1.1732 | at least 1.125 | model |
| Highest mean plus 3 sigma, V | as above | 1.2314 | 1.2322 | 1.2336 | at most 1.275 | model |
| Highest rail peak plus 3 sigma, V | as above | 1.2669 | 1.2679 | 1.2695 | at most 1.32 (own row) | model |
| Model minus transistors, mV | corner's vin, 4 uA | -3.4 | 4.2 | 4.2 | magnitude at most 8 | model and extracted |
| Load step 0 to 4 uA, mean V | corner's vin, 2 ms a level | 1.1790 | 1.1863 | 1.1969 | | model |
| Load step 0 to 4 uA and back, lowest and highest vout, V | as above | 1.1530 | 1.1548 and 1.2339 | 1.2532 | | model |
| Comparator input noise, uV rms | sampling state, 1 kHz to 1/(2 decision time) | 143 | 156 | 178 | | estimate from .noise of the extracted input stage |
| Area, um2 | pump, clock generator, drivers, comparator and divider as drawn | | 270,571, 7,522, 10,548, 16,736 and 21,744 | | | drawn blocks' sign-off |

The forward bias row does not cover the n+ and p+ junctions of the devices inside the wells. The mean output over the range and its spread at 3 sigma use 20 conditions of the model each (doc/model.md). The comparator's noise is about a thirteenth of its offset sigma, so decisions near the threshold scatter by less than a millivolt at vout.


## Typical curves

The curves over load come from `make curves` on commit a80fc10, whose regulation bench rested the clock for 70 us and read its figures from 80 us, against 40 us and 50 us in the sign-off run of commit 7886caf. At tt, 0.55 V and 4 uA the two gave 1.1826 V and 1.1820 V. doc/plots.py makes every picture below from that run and from a sign-off run, and each caption names its run and its netlist. The pictures are generated files, committed with their generator.

### Efficiency against load

![Efficiency against load](curve_efficiency.png)

The efficiency rises with load, because the clock generator, drivers and comparator draw a fixed 2.7 to 3.7 uW (no-load input power, `make curves`) that a light load cannot carry. It falls with the input voltage, because the three stages give a fixed ratio and the surplus above the rail is lost at each transfer (extracted, `make curves`).

| Load, uA | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| vin 0.5 V, % | 23.2 | 33.0 | 37.0 | 40.5 |
| vin 0.55 V, % | 22.0 | 29.6 | 34.2 | 37.1 |
| vin 0.65 V, % | 18.4 | 26.4 | 29.6 | 31.3 |

### Mean output and ripple against load

![Mean output and ripple against load](curve_output.png)

The mean output falls with load, because the rail sags further between the strobe and the next burst, and rises with the input voltage, because each packet is larger. The dotted lines are the loop model's nominal run at tt in the sign-off run. Its mean lies within 5 mV of the transistors' at every point of the figure. Its ripple differs by up to 19 mV (0.55 V, 4 uA). The model keeps every packet at the pump bench's continuous-clock size, and what it leaves out is listed in doc/model.md. The model's rows therefore hold the mean and the peak, and the ripple row the transistors.

| Load, uA | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| vin 0.5 V, mean V / ripple mV | 1.2020 / 37.6 | 1.1959 / 40.1 | 1.1930 / 38.0 | 1.1853 / 44.5 | 1.1828 / 46.5 |
| vin 0.55 V, mean V / ripple mV | 1.2060 / 46.7 | 1.2023 / 49.7 | 1.1964 / 52.2 | 1.1918 / 54.4 | 1.1826 / 42.7 |
| vin 0.65 V, mean V / ripple mV | 1.2158 / 61.9 | 1.2102 / 68.1 | 1.2055 / 71.9 | 1.2019 / 72.7 | 1.1953 / 73.0 |

### Start-up from zero

![Start-up from zero output](curve_startup.png)

From a dark rail at tt, 0.5 V and 4 uA the clock runs without a skip until vout first reaches 1.155 V, and the first skips follow a few microseconds later (start-up bench, extracted, sign-off run).

### Regulation in skip mode

![Regulation waveform with pclk](curve_regulation.png)

At tt, 0.55 V and 4 uA the comparator passes about one clock period in two. Each burst lifts the rail, which then falls under the load until the comparator finds it below the threshold (regulation bench, extracted, sign-off run).

### Comparator offset

![Comparator offset histogram](curve_offset.png)

The comparator bench searches each mismatch sample's input offset in ten decisions, 30 samples at each main corner with fixed seeds (extracted, sign-off run). The seeds are the same at each corner, so a sample draws the same mismatch at all three.

### Layouts

![Pump layout](layout_tsk_pump.png)

![Clock generator layout](layout_tsk_clockgen.png) ![Drivers layout](layout_tsk_drivers.png) ![Comparator layout](layout_tsk_comparator.png) ![Divider layout](layout_tsk_divider.png)

The pump is 463.9 um by 583.2 um, the clock generator 71.1 um by 105.8 um, the drivers 146.7 um by 71.9 um, the comparator 84.6 um by 197.9 um and the divider 125 um by 173 um, from the drawn blocks' sign-off (doc/layout.md).

## The dual-driven switch

Each charge-transfer switch of the pump is a pair of NMOS twins between the same two nodes. The input twin's gate is lifted from vin by its boost capacitor, so the pump can start while the rail is dark. The output twin's gate is lifted from vout, so once the rail is up it carries the current with about 0.8 V of drive. To show what each buys, `make twins` runs a variant with every output twin held off (benches/variants/input_twins_alone.patch, applied to a copy): each output twin's gate sits on its p-well and the plates of its boost capacitors at ground.

| At tt, vin 0.5 V | Both twins | Input twins alone |
|---|---|---|
| pump current into 1.155 V, uA (pump bench) | 8.28 | 0.39, not settled |
| pump open-circuit voltage, V (pump bench) | 1.86 | 1.17 |
| mean output at 4 uA, V (regulation bench) | 1.1839 | 0.990, never skips |
| efficiency at 4 uA, % (regulation bench) | 40.5 | 35.8, at 0.99 V |
| start-up from zero at 4 uA (start-up bench) | 32.7 us | not reached in 205 us, highest vout 0.986 V |

The pump figures of both columns and all of the variant's come from `make twins` on commit a80fc10, and the figures with both twins at 4 uA from the sign-off run. In those runs the pump bench ran the pump, clock generator and drivers as schematics, and the regulation and start-up benches were extracted in this sheet's sense.

The output twins carry the current once the rail is up. Without them the pump's open-circuit voltage at 0.5 V falls below the rail, the converter cannot carry 4 uA, and its efficiency is taken at 0.99 V, out of regulation. The input twins carry the start: at vout = 0 the output twins' boost drivers have no supply, and the variant, with the input twins alone, lifts the rail from zero to about 0.99 V. The opposite variant, with the input twins held off, was not run.

## Porting note

- No zero-threshold device. SG13G2 offers no native or zero-threshold transistor, which the source design used for its comparator's logic (Shih and Otis, "An Inductorless DC-DC Converter for Energy Harvesting With a 1.2-uW Bandgap-Referenced Output Controller", section III). The short sg13_lv NMOS has a threshold of 0.43 to 0.55 V, a long one only 0.16 to 0.24 V (SG13G2 process specification, section 2.1). Every circuit that runs from vin at slow_cold therefore uses long channels where it needs the lower threshold, and the comparator runs from vout, not from vin. A kit with a zero-threshold device would let shorter, faster gates run from vin and lower the free-running start.
- The 1.2 V core rating. The rail is the core devices' nominal supply, and its peaks lie above it: gate_oxide holds every gate to 1.32 V, and the model's rail peak at 3 sigma of mismatch is held to the same figure. The pump's internal nodes reach about 1.7 V, so every switch gate is clamped to its lower terminal and lifted by its own boost capacitor, and every p-well follows the lower terminal. A kit whose core devices are rated lower needs these clamps rechecked, and one with thick-oxide devices of a lower threshold could use them for the switches.
- Capacitor density. The kit's MIM gives 1.5 fF/um2. The six 16 pF stage capacitors take 0.064 mm2 and the 200 pF output capacitor 0.133 mm2, so the capacitors set the area. The drawn pump, which holds them, takes 83 % of the five blocks' area. A denser capacitor (stacked MIM or MOS capacitance on the output) shrinks the converter almost in proportion, and a lower density raises the ripple for the same area, because each packet is the stage's charge over the output capacitance.
