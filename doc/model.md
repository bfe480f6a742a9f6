# Loop model

The loop model, model/loop.py, is a cycle-by-cycle description of the skip-mode loop. It takes every parameter from block simulations that the same sign-off run makes at the same corner and sample, and predicts the mean output, the ripple and the rail's peak over the whole range of input voltage and load, the long load steps that no transistor run reaches, and the spread of the mean over mismatch samples. The sign-off bench `model` runs it once for each corner and sample. Every figure in this note comes from the model unless it says otherwise.

## The loop

Each clock period begins at a rising clk edge. In an enabled period branch A's packet lands after the rising edge and branch B's after the falling edge. A packet is the pump's current into the vout it meets, times half a period, and it lands along the profile that the pump deck measured. The first enabled period after a skipped one lands the rested packets instead, the steady ones scaled by the pump's rested ratios.

The pump's figures are net of what the drivers and the pump draw from the held output, so an enabled period drains the load, the divider and the comparator's supply, and a skipped one the load, the comparator and the whole rest current of the rail (divider, drivers and pump at rest).

The divider's tap is a state of its own. A fast change of vout moves the tap by the step ratio, and the tap's departure from its DC share then decays with the tap's time constant. The comparator samples the tap at its strobe, a measured delay after the falling edge, and reports 'above' when

tap(strobe) + n > vref + offset,

with n a draw of its input noise. An 'above' skips the next period. Each period is resolved on 200 time points, which give its mean, highest and lowest vout.

## Block figures

Each run of the bench simulates, in folders of its own under its run folder and through its own $SIGNOFF_HEADER and $SIGNOFF_NETLIST, every deck below. No run reads another run's results.

| Figure | Deck | Runs |
|---|---|---|
| capacitance on vout, rest current of the divider, drivers and pump, the divider's current, and the tap's step ratio and time constant | benches/model_rail.sp: the pump, clock generator and drivers at rest, the divider with its own held top and the comparator at rest as the tap's load, all rails ramped from 1.15 to 1.25 V | every run |
| comparator offset (kickback included), strobe delay, decision time, supply current, the divider's DC ratio | benches/comparator.sp, its search cut to seven decisions, on a rail at the loop's level, vref over the tap's DC ratio | every run |
| comparator input noise | benches/model_noise.sp, the input stage in its sampling state (doc/noise.md) | every run |
| pump current into vout held at 1.2 V and the landing of branch B's packet | benches/model_pump.sp at the corner's vin | mismatch samples |
| pump current at 1.15 V and 1.25 V, the landing, and the first packets after two skipped periods | benches/model_pump.sp at the corner's vin, the first level with a rest | nominal runs |
| pump current at 1.15 V and 1.25 V at vin 0.5 and 0.65 V, for the check of the charge-pump law | benches/model_pump.sp | nominal runs at 4 uA |
| mean and ripple of the whole circuit | benches/regulation.sp | nominal runs at 4 uA |

Each deck draws its own mismatch, so the tap's DC ratio in the model is the comparator deck's, the one whose offset it pairs with. The rail's deck adds only the difference of the step ratio from its own DC ratio, and the time constant. The comparator's rail is set to vref over the rail deck's ratio, the loop's level, where the offset bench uses the corner's vrail.

### The pump's deck

The deck lights the cell and holds vout from the operating point, and starts each stage node where complete transfers leave it at the end of clk low: branch A has charged node 1 from vin and shared node 2 with node 3, so both are at (vin + 2 vout) / 3, and branch B has shared node 1 with node 2, at (2 vin + vout) / 3, and node 3 with vout. Each p-well starts at the lower terminal of its switch and each deep n-well at the higher. From there two periods settle the current to within 0.1 %, where a start from zero took eight, and the deck reads the third and fourth periods. A current that moves by more than 0.5 % between them fails the run. A run that stops with a time step too small is made once more with steps of at most 1 ns and reltol 1e-4 (model/blocks.py), because about one run in a hundred stopped on the isolbox diode of branch A's first switch.

With a rest, the decision input of the pump's copy of the comparator's clock gate falls for the two periods from 4.5 us, while clk is low as the comparator's decision does, and the period from 6.5 us gives the first packets after the rest. The copy of the gate in benches/pump_block.inc is device for device the comparator's clock input, held decision and gated clock, which tests/test_pump_block.py checks against ip/tsk_comparator.sp.

### The charge-pump law

A pump of N stages whose transfers complete has an open-circuit voltage in proportion to (N + 1) vin and an output resistance that vin does not change. The model simulates the pump at the corner's vin and scales the open-circuit voltage of its line in proportion to vin for the other input voltages. The nominal runs at 4 uA also simulate the pump at 0.5 and 0.65 V and print the law's current at 1.2 V against the pump's own line there as pump_law_error_pct_50 and pump_law_error_pct_65.

A mismatch sample simulates the pump at 1.2 V alone. Its line takes the slope of the ideal pump, whose open-circuit voltage is (N + 1) vin, and its rested packets are the steady ones. Over the band the loop visits this moves the packet by well under 1 %.

## Figures

The model runs 20 conditions, vin 0.5, 0.55, 0.6 and 0.65 V by load 0, 1, 2, 3 and 4 uA, each from four starting levels spread over one packet below the threshold, for 2000 periods after 300. The mean is the average over the starts and the ripple and peak the largest.

| Printed | Meaning |
|---|---|
| vout_low_v, vout_high_v | lowest and highest mean over the 20 conditions |
| ripple_max_mv, rail_peak_v | largest ripple and highest vout over them |
| mean_v_VIN_LOADua, ripple_mv_VIN_LOADua | each condition, vin in hundredths of a volt |
| threshold_v, offset_mv, divider_ratio, tap_ratio, tap_step_ratio, tap_tau_us, input_noise_uv, c_rail_pf, pump_rout_kohm, pump_voc_v, pump_rested_a, pump_rested_b | the block figures behind them |
| step_mean_light_v, step_mean_heavy_v, step_lowest_v, step_highest_v, step_heavy_undershoot_mv, step_heavy_recovery_us, step_light_overshoot_mv, step_light_recovery_us | load steps at the corner's vin, nominal runs only |
| pump_law_error_pct_50, pump_law_error_pct_65, model_mean_v, model_ripple_mv, model_window_ripple_mv, transistor_mean_v, transistor_ripple_mv, transistor_tap_error_mv, model_minus_transistors_mv, agreement_mv | nominal run at 4 uA only |

The rows on these figures are:

- offset_spread_low and offset_spread_high: vout_low_v less 3 sigma and vout_high_v plus 3 sigma over 30 samples at each main corner.
- model_rail_peak (own row): rail_peak_v plus 3 sigma over the same samples, at most 1.32 V, the core devices' rating.
- model_mean_low and model_mean_high (own rows): the nominal vout_low_v and vout_high_v within 1.155 to 1.245 V. They cover the input voltages and loads between the whole-circuit points.
- model_agreement: agreement_mv at most 8 mV at each main corner's vin and 4 uA.

## Load steps

The nominal run holds no load for 2 ms, 4 uA for 2 ms and no load again for 2 ms. The steady band of a level is the range of vout over the last millisecond of its hold, and step_mean_light_v and step_mean_heavy_v are the means over the same millisecond of the first two levels. A step's undershoot or overshoot is how far vout leaves the new level's band after the step. Its recovery is the time from the step to the first period from which every later period stays inside the band widened by 1 mV, a margin for the single periods that the comparator's noise moves just past the band's edges.

## Agreement

The nominal run at 4 uA also runs the regulation deck (benches/regulation.sp) at the corner's vin in a folder of its own, with the same netlists, and benches/regulation.py reads its mean and ripple over whole skip bursts from 9 us. agreement_mv is the magnitude of the difference of the means, and model_minus_transistors_mv keeps its sign.

The transistors' ripple is the range of one run of 22 periods. The model's ripple figure is the range over 2000 periods and four starting levels, which catches rarer orbits, so model_window_ripple_mv gives the median range of the model over windows of the transistor run's length, the figure to set beside transistor_ripple_mv.

## Results

RESULTS_TABLE

## The solver's shunt capacitors

Every deck of the whole circuit and of the model's blocks puts 2 fF on every node (cshunt in benches/solver.inc), the divider string's inner nodes too. In a scratch run of the tap's deck for one mismatch sample at slow_cold the tap then followed a step of vout by 3.9 % less than its DC share, against 2.5 % without cshunt, with a time constant of 32 us either way. The model takes the tap as the whole-circuit runs see it, with cshunt.

## What the model leaves out

- A mismatch sample's pump is simulated at one level, with the ideal pump's slope and without rested packets (section The pump's deck).
- The noise is white at each decision, an estimate from .noise of the input stage only (doc/noise.md).
- The comparator's metastability is not modelled.

## Planted fault

tests/faults/divider_bottom_units_short.patch pastes the two bottom units of the divider's lower string with the trim unit's length. The ratio falls from 0.502 to about 0.471, and the row model_mean_high catches it at every corner. Its sign-off run rebuilds the divider's layout, so the model reads the extracted divider of the faulty layout.

## Tests

tests/test_model_loop.py checks the loop against answers known by hand: the enabled periods carry the drain, a load of one packet a period gives a one-on, one-off orbit with a ripple of 1.5 packets and a mean 0.75 packets above its low, an offset moves the mean by offset over ratio in either direction, a higher ratio lowers it, a strobe before branch B's packet lands adds a packet of ripple, the rest current drains only in skipped periods, rested packets lower the duty, the tap's departure decays with its time constant, and a lagging tap deepens and lengthens a load step. It also checks the charge-pump law, the stage and well levels of the pump's start, the node names of either netlist, and that impossible block figures and missing, garbled, repeated or non-finite figures in a block's log fail. tests/test_model_noise.py covers the noise estimate.
