# Loop model

The loop model, model/loop.py, is a cycle-by-cycle description of the skip-mode loop. It takes every parameter from block simulations at the same corner and predicts the mean output, the ripple and the rail's peak over the whole range of input voltage and load, the long load steps that no transistor run reaches, and the spread of the mean over mismatch samples. The sign-off bench `model` runs it once for each corner and sample. Every figure in this note comes from the model unless it says otherwise.

## The loop

Each clock period begins at a rising clk edge. In an enabled period branch A's packet lands after the rising edge and branch B's after the falling edge. A packet is the pump's current into the vout it meets, times half a period, and it lands along the profile that the pump bench measured. The rail drains the load, its own rest current and the comparator's supply current throughout. The comparator samples vout at its strobe, a measured delay after the falling edge, and reports 'above' when

ratio vout(strobe) + n > vref + offset,

with n a draw of its input noise. An 'above' skips the next period. Each period is resolved on 200 time points, which give its mean, highest and lowest vout.

## Block figures

| Figure | Bench | Header |
|---|---|---|
| pump current into 1.15 V and 1.25 V, at vin 0.5 V, 0.65 V and the corner's vin | benches/model_pump.sp, the pump, clock generator and drivers clocked without skipping, read over two periods after eight (first level) and six (second level) | corner, no mismatch |
| landing of branch B's packet, every 25 ns for 500 ns after its edge | the same run | corner, no mismatch |
| capacitance on vout and the rest current of the divider, drivers and pump | benches/model_rail.sp, the same blocks and the divider at rest, vout ramped by 0.1 V in 1 us | corner, no mismatch |
| comparator offset (kickback included), strobe delay, decision time, supply current, and the divider ratio | benches/comparator.sp, the extracted comparator and divider | the run's own, so a sample's mismatch |
| comparator input noise | benches/model_noise.sp, the extracted input stage in its sampling state (doc/noise.md) | corner, no mismatch |

Between the measured input voltages the pump's currents are interpolated linearly. The pump line through the two held levels gives the current at any vout. The reference is the port's 0.6 V.

A mismatch sample changes only the comparator and the divider, so a sample simulates only benches/comparator.sp under its own header. The pump, rail and noise runs of a corner are made once, under the corner's header without mismatch, and shared by every run of the corner. The comparator bench runs the same deck through `python3 model/bench.py comparator`, so each sample's comparator is simulated once for both benches. Runs are shared through model/spice.py: a run's key is the full text that it simulates (header, cells, bench and included files), its log is kept under build/signoff/NAME/shared, where the planted faults' runs find it too, and a lock makes concurrent runs wait for the first one.

## Figures

The model runs 20 conditions, vin 0.5, 0.55, 0.6 and 0.65 V by load 0, 1, 2, 3 and 4 uA, each from four starting levels spread over one packet below the threshold, for 2000 periods after 300. The mean is the average over the starts and the ripple and peak the largest.

| Printed | Meaning |
|---|---|
| vout_low_v, vout_high_v | lowest and highest mean over the 20 conditions |
| ripple_max_mv, rail_peak_v | largest ripple and highest vout over them |
| mean_v_VIN_LOADua, ripple_mv_VIN_LOADua | each condition, vin in hundredths of a volt |
| threshold_v, offset_mv, divider_ratio, input_noise_uv, c_rail_pf, pump_rout_kohm_VIN, pump_voc_v_VIN | the block figures behind them |
| step_mean_light_v, step_mean_heavy_v, step_lowest_v, step_highest_v | load steps at the corner's vin, nominal runs only |
| model_mean_v, transistor_mean_v, model_minus_transistors_mv, agreement_mv | nominal run at 4 uA only |

The rows on these figures are:

- offset_spread_low and offset_spread_high: vout_low_v less 3 sigma and vout_high_v plus 3 sigma over 30 samples at each main corner.
- model_rail_peak (own row): rail_peak_v plus 3 sigma over the same samples, at most 1.32 V, the core devices' rating.
- model_mean_low and model_mean_high (own rows): the nominal vout_low_v and vout_high_v within 1.155 to 1.245 V. They cover the input voltages and loads between the whole-circuit points.
- model_agreement: agreement_mv at most 8 mV at each main corner's vin and 4 uA.

## Load steps

The nominal run holds no load for 2 ms, 4 uA for 2 ms and no load again for 2 ms. step_mean_light_v and step_mean_heavy_v are the means over the last millisecond of the first two levels, and step_lowest_v and step_highest_v the extremes of vout from the first step on.

## Agreement

The nominal run at 4 uA also needs the regulation bench (benches/regulation.sp) at the corner's vin under its own header, with the same netlists: the comparator and divider extracted, the pump, clock generator and drivers as schematics. The regulation bench runs that point too, and the two share one simulation. benches/regulation.py reads its mean over whole skip bursts from 50 us. agreement_mv is the magnitude of the difference, and model_minus_transistors_mv keeps its sign.

## Results

The clean-clone sign-off of commit 7886caf gave, every figure from the model except transistor_mean_v, which is extracted:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vout_low_v, nominal, V | 1.1798 | 1.1791 | 1.1801 |
| vout_high_v, nominal, V | 1.2188 | 1.2187 | 1.2180 |
| vout_low_v less 3 sigma, V (offset_spread_low, at least 1.125) | 1.1732 | 1.1664 | 1.1642 |
| vout_high_v plus 3 sigma, V (offset_spread_high, at most 1.275) | 1.2322 | 1.2314 | 1.2336 |
| rail_peak_v plus 3 sigma, V (model_rail_peak, at most 1.32) | 1.2679 | 1.2669 | 1.2695 |
| ripple_max_mv, nominal | 82.7 | 81.6 | 83.2 |
| model_mean_v at the corner's vin and 4 uA, V | 1.1862 | 1.1790 | 1.1969 |
| transistor_mean_v, same point, V | 1.1820 | 1.1825 | 1.1968 |
| model_minus_transistors_mv | 4.18 | -3.41 | 0.08 |
| input_noise_uv, estimate | 155.8 | 143.0 | 178.3 |
| step_mean_light_v and step_mean_heavy_v, V | 1.2083 and 1.1863 | 1.2019 and 1.1790 | 1.2179 and 1.1969 |
| step_lowest_v and step_highest_v, V | 1.1548 and 1.2339 | 1.1530 and 1.2214 | 1.1539 and 1.2532 |

The model's ripple runs higher than the transistors' at most points of the curves (datasheet, section Typical curves), and its mean agrees within 5 mV there. At slow_cold the regulation bench's window still holds a few millivolts of the divider tap's settling from the start (whole-circuit notes, section Design failures), which raises the transistors' mean. With a rest of 70 us the same point differed by 0.42 mV.

In the sign-off of commit 7886caf the planted fault raised vout_high_v to 1.2965 to 1.2971 V at the three corners, and model_mean_high caught it at all three.

## What the model leaves out

- The pump is clocked without skipping in its bench. The first packet after a skipped period may differ, because the stage capacitors rest meanwhile.
- The divider is its DC ratio. Its capacitive ratio is 2.5 % higher, and its tap settles with a time constant of about 16 us after a step of vout.
- The noise is white at each decision, an estimate from .noise of the input stage only (doc/noise.md).
- The pump's mismatch and the comparator's metastability are not modelled.

## Planted fault

tests/faults/divider_bottom_units_short.patch pastes the two bottom units of the divider's lower string with the trim unit's length. The ratio falls from 0.502 to about 0.471, and the row model_mean_high catches it at every corner (section Results). Its sign-off run rebuilds the divider's layout, so the model reads the extracted divider of the faulty layout.

## Tests

tests/test_model_loop.py checks the loop against answers known by hand: the enabled periods carry the drain, a load of one packet a period gives a one-on, one-off orbit with a ripple of 1.5 packets and a mean 0.75 packets above its low, an offset moves the mean by offset over ratio in either direction, a higher ratio lowers it, and a strobe before branch B's packet lands adds a packet of ripple. It also checks that impossible block figures and missing, garbled, repeated or non-finite figures in a block's log fail, and the header, cell and shared-run helpers. tests/test_model_noise.py covers the noise estimate.
