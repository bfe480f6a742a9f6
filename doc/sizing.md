# Stage sizing

The pump has two branches of three stages, each stage a cap_cmim capacitor of C, clocked 180 degrees apart into the 200 pF output capacitor. The script `model/sizing.py` chooses C from the charge-pump equations of Shih and Otis ("An Inductorless DC-DC Converter for Energy Harvesting With a 1.2-uW Bandgap-Referenced Output Controller", section III, equations 1 to 3), a cycle-by-cycle model of the pump nodes, a cycle-by-cycle model of the skip-mode loop and a diode model of the cell. Every figure in this note comes from the model. None comes from a schematic or an extracted layout.

## Method

- Kit data. The bottom-plate ratio is the Metal5 area capacitance of the nominal extraction style in the kit's Magic extraction rules over the typical MIM density (cap_carea) in the kit's capacitor corners. The cap_bcs and cap_wcs densities come from the same file and scale every capacitor of a corner, the output capacitor included. The script stops with a message and exit code 2 when the kit root, either file or either value is missing or cannot be parsed. It exits with 1 when a row of its table is missed. The Metal5 fringe term is not counted. By hand it adds about 15 % to the area term for a square plate of 100 um.
- Pump strength. Equation 3 solved for the current gives I = 2 f C ((N+1) vin - vout) / N for two branches. It must reach 1.4 times the current taken from vout at slow_cold (cap bcs, 0.5 V), which is the 4 uA load, the divider at 21 MOhm and 0.2 uA for the comparator, latch and rail detector. That comparator current is assumed. The Metal5 plate is taken to sit on the driver side, so equation 1 counts it as input current and it takes nothing from the pump current.
- Skip-mode loop. Branch A's packet P = (C / Cout) (4 vin - vout) / 3 lands at the clk rising edge and branch B's at the falling edge. The comparator is ideal and samples 400 ns after the falling edge, once B's packet has landed, and its decision enables or skips the whole next period. Between events vout droops by the load, the divider and the comparator current. A single run locks into one orbit and can miss the worst phase between packets and sample, so each condition runs 16 drain currents spread over the 10 % below its own, from 4 starting levels, for 3000 periods after 300 settling periods. The ripple is the largest peak to peak of these runs and the mean is their average, taken against a 1.2 V threshold.
- Pump nodes and start-up. Each branch is a Dickson chain whose bottom plates swing between 0 and vin. Each transfer moves a fixed fraction (the transfer completeness) of the charge that would equalise its two nodes. Start-up runs both branches from zero output at slow_cold with 4 uA, the divider and the comparator current, and reports the first clk edge at which vout reaches 1.155 V. It models the input twins alone, because the output twins are off during a cold start. Node peaks and switch voltages come from the same model with complete transfers and the output held at 1.2 V.
- Cell and stage count. Equation 1 gives the pump's input current for the current it delivers, and equation 2 adds the cell's diode current. The cell is a small silicon cell of about 2 mm2 in bright indoor light, with a saturation current of 10 pA at 27 C, an ideality of 1.5 and a photocurrent of 30 uA. These values are assumed, not measured. The saturation current follows the usual diode law in temperature.
- Window and choice. The window holds every value on a 0.5 pF grid from 10 to 30 pF that meets the pump current, starts within 200 us with complete transfers and keeps the ripple within 120 mV at every cap corner, input and load. The rule picks the value in the window that maximises the smaller of two margins, the pump current over its need at slow_cold and the worst ripple under 120 mV. Start-up improves with C as the pump current does, so the pump margin stands for both.

## Results

The command `python3 model/sizing.py`, run from the repository root, printed:

```
Bottom-plate ratio 0.476 %, Metal5 7.136 aF/um2 over MIM 1.500 fF/um2, from the kit
Window 12.5 to 23.5 pF a stage (drawn, 0.5 pF grid from 10.0 to 30.0 pF): pump current, start-up and ripple all met
Choice 16.0 pF a stage, the value that maximises the smaller margin of pump current at slow_cold (28.9 %) and ripple at the worst corner (28.5 %)
Table at 16.0 pF a stage, Cout 200 pF, 1 MHz, model with ideal switches
```

|---|---|---|---|---|
| pump current (eq. 3) | slow_cold, cap bcs, 0.50 V, vout 1.2 V | 7.68 uA | >= 5.96 uA | met |
| pump input current (eq. 1) | slow_cold, 0.50 V, 4.26 uA out | 17.14 uA, bottom plates 0.11 uA |  | info |
| ripple, late sample | tt, cap typ, 0.50 V, 0 uA | 42.8 mV, packet 21.3 mV, mean +20.0 mV | <= 120 mV | met |
| ripple, late sample | tt, cap typ, 0.50 V, 4 uA | 53.1 mV, packet 21.3 mV, mean +5.5 mV | <= 120 mV | met |
| ripple, late sample | tt, cap typ, 0.65 V, 0 uA | 74.4 mV, packet 37.3 mV, mean +35.7 mV | <= 120 mV | met |
| ripple, late sample | tt, cap typ, 0.65 V, 4 uA | 84.6 mV, packet 37.3 mV, mean +19.7 mV | <= 120 mV | met |
| ripple, late sample | slow_cold, cap bcs, 0.50 V, 0 uA | 42.8 mV, packet 21.3 mV, mean +19.9 mV | <= 120 mV | met |
| ripple, late sample | slow_cold, cap bcs, 0.50 V, 4 uA | 54.2 mV, packet 21.3 mV, mean +1.8 mV | <= 120 mV | met |
| ripple, late sample | slow_cold, cap bcs, 0.65 V, 0 uA | 74.4 mV, packet 37.3 mV, mean +35.7 mV | <= 120 mV | met |
| ripple, late sample | slow_cold, cap bcs, 0.65 V, 4 uA | 85.8 mV, packet 37.3 mV, mean +18.5 mV | <= 120 mV | met |
| ripple, late sample | fast_hot, cap wcs, 0.50 V, 0 uA | 42.8 mV, packet 21.3 mV, mean +19.9 mV | <= 120 mV | met |
| ripple, late sample | fast_hot, cap wcs, 0.50 V, 4 uA | 52.0 mV, packet 21.3 mV, mean +5.6 mV | <= 120 mV | met |
| ripple, late sample | fast_hot, cap wcs, 0.65 V, 0 uA | 74.4 mV, packet 37.3 mV, mean +35.7 mV | <= 120 mV | met |
| ripple, late sample | fast_hot, cap wcs, 0.65 V, 4 uA | 83.7 mV, packet 37.3 mV, mean +21.6 mV | <= 120 mV | met |
| start-up to 1.155 V | slow_cold, 0.50 V, 4 uA, 100 % transfers | 29.0 us | <= 200 us | met |
| start-up to 1.155 V | slow_cold, 0.50 V, 4 uA, 82 % transfers | 58.5 us | <= 200 us | met |
| least transfer completeness | slow_cold, 0.50 V, 4 uA, 200 us | 69.6 % |  | info |
| node 1 peak | 0.65 V, vout 1.2 V, drop 0.467 V | 1.300 V |  | info |
| node 2 peak | 0.65 V, vout 1.2 V, drop 0.467 V | 1.483 V |  | info |
| node 3 peak | 0.65 V, vout 1.2 V, drop 0.467 V | 1.667 V |  | info |
| switch vin to node 1 | 0.65 V, vout 1.2 V, drop 0.467 V | 0.467 V on, 0.650 V off | <= 1.32 V | met |
| switch node 1 to node 2 | 0.65 V, vout 1.2 V, drop 0.467 V | 0.933 V on, 1.300 V off | <= 1.32 V | met |
| switch node 2 to node 3 | 0.65 V, vout 1.2 V, drop 0.467 V | 0.933 V on, 1.300 V off | <= 1.32 V | met |
| switch node 3 to vout | 0.65 V, vout 1.2 V, drop 0.467 V | 0.467 V on, 0.650 V off | <= 1.32 V | met |
| 2 stages, photocurrent (eq. 1, 2) | slow_cold, 0.50 V, headroom 0.300 V, 22.1 pF a stage (eq. 3) | 13.60 uA | 30.00 uA from the cell | 16.40 uA spare |
| 3 stages, photocurrent (eq. 1, 2) | slow_cold, 0.50 V, headroom 0.800 V, 12.4 pF a stage (eq. 3) | 17.83 uA | 30.00 uA from the cell | 12.17 uA spare |
| 4 stages, photocurrent (eq. 1, 2) | slow_cold, 0.50 V, headroom 1.300 V, 10.2 pF a stage (eq. 3) | 22.10 uA | 30.00 uA from the cell | 7.90 uA spare |
| 2 stages, photocurrent (eq. 1, 2) | tt, 0.42 V, headroom 0.060 V, 99.7 pF a stage (eq. 3) | 13.90 uA | 30.00 uA from the cell | 16.10 uA spare |
| 3 stages, photocurrent (eq. 1, 2) | tt, 0.42 V, headroom 0.480 V, 18.7 pF a stage (eq. 3) | 17.76 uA | 30.00 uA from the cell | 12.24 uA spare |
| 4 stages, photocurrent (eq. 1, 2) | tt, 0.42 V, headroom 0.900 V, 13.3 pF a stage (eq. 3) | 22.03 uA | 30.00 uA from the cell | 7.97 uA spare |

## What the table says

- The rule gives 16.0 pF a stage, where the two margins meet near 28.5 %. The pump is being drawn at 15.5 pF, which is inside the window. At 15.5 pF the pump current is 7.44 uA against 5.96 uA and the worst ripple is 83.1 mV, from `python3 model/sizing.py --stage-capacitance 15.5`. That leaves 24.8 % on pump current and 30.7 % on ripple, against 28.9 % and 28.5 % at 16.0 pF.
- The ripple agrees with the ripple budget of the Tayskip architecture (section Budgets). At 15.5 pF and 0.65 V the packet is 36.2 mV and the worst ripple is 83.1 mV at slow_cold with 4 uA, just under 2P + D/2 (84.2 mV by hand, with D the 23.7 mV droop of one period on 180 pF). The late sample holds the ripple to two packets after a crossing.
- The window reaches 23.5 pF, well above the 17 pF that the same budget expected. At 23.5 pF the worst ripple is 119.4 mV and at 24 pF it is 122.2 mV (`--stage-capacitance 23.5` and `--stage-capacitance 24`). The model's comparator is ideal, so its delay, noise and kickback must come out of the remaining margin.
- The mean sits 1.8 to 35.7 mV above the threshold at 16 pF. It is highest with no load at 0.65 V, where the output rises two packets and then decays slowly, and lowest at 0.5 V and 4 uA at slow_cold. The divider ratio must centre this 34 mV spread.
- Start-up at 16 pF takes 29.0 us with complete transfers and 58.5 us at 82 %. The input twins must complete at least 69.6 % of each transfer to meet 200 us at slow_cold. At 12.5 pF (`--stage-capacitance 12.5`) the model gives 43.5 us with complete transfers, 147.0 us at 82 % and a least completeness of 80.9 %. The cliff near 81 % agrees with the design review of the architecture (finding R5), whose times (51 us and 184 us) are longer than ours.
- At 0.65 V node 3 peaks at 1.667 V, one drop above the output. An inner switch starts its transfer with two drops (0.933 V) across it, but when it is off it holds 2 vin, which is 1.300 V. That value depends on neither C nor vout. A gate clamped to its receiving node sees all of it, so the inner switches have 20 mV left under the 1.32 V gate-oxide limit before any edge overshoot.
- With the input fixed at 0.5 V, fewer stages need less photocurrent (13.6 uA for two stages, 17.8 uA for three, 22.1 uA for four). Two stages keep only 0.06 V of headroom at the 0.42 V free-running start and would need 99.7 pF a stage there. Three stages keep 0.48 V at that point for 17.8 uA, and 18.7 pF a stage would carry the full need. At 16 pF the free-running start therefore has less than the 40 % switch-loss margin. The assumed cell leaves 12.2 uA spare for three stages.

## Limits of the model

- The comparator has no offset, delay, noise or kickback, and packets land at their clk edge.
- Switch resistance enters only through the transfer completeness, which is the same for every transfer of a run.
- Top-plate parasitics, the boost capacitors, the gate drive and the output twins are not modelled.
- The divider resistance at each corner (16, 21 and 10.9 MOhm) comes from the divider budget, not from a simulation.
- The cell parameters and the comparator current are assumed.

## Tests

`python3 -m pytest tests/test_sizing.py` checks each equation against a case worked by hand, the node model against the hand-derived node and switch voltages, and the loop model on an idle decay, a nearly unloaded case of two packets and the early and late sample at 4 uA. It also checks that the worst case and the choice are picked in either order, and that a missing or garbled kit line, a missing file, an unset kit root and a kit that is not there each stop the script.
