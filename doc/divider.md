# Divider

The divider tsk_divider sets the regulation threshold. It divides vout down to vdiv, which the comparator compares with the 0.6 V reference. A string of rhigh resistors sets the ratio at DC and a pair of cap_cmim capacitors sets it for fast changes of vout, so vdiv follows each charge packet and holds against the comparator's kickback.

## Structure

The string runs from vout to vss and is built from two unit resistors, each repeated with equal geometry so that the layout can interleave them with dummies as a common centroid.

- 31 main units of 500 kOhm, 15 in the upper string and 16 in the lower one.
- A trim segment of 25 units of 20 kOhm between the two strings. Each trim unit is 1/800 of the string and the 25 of them together equal one main unit.

The tap vdiv is a node of the trim segment, 2 trim units above the lower string. This gives a ratio of 0.5025 and a threshold of 1.1940 V for vref 0.6 V. The ratio moves in steps of 1/800 (0.125 % of vout, about 2.9 mV of threshold) when the tap moves by one trim unit. A main unit carried from the upper string to the lower one moves it by 25 steps. The comment in the netlist says which node names change. The ratio was set from whole-circuit runs, so that the mean output, not the threshold, is centred on 1.2 V. With the first tap, 8 units up for a ratio of 0.5100, the regulation bench gave a mean of 1.172 to 1.174 V at tt, 0.55 V and 4 uA. Six steps down raised the threshold by 17.6 mV, and the same bench then gave 1.188 V.

Every rhigh body terminal goes to vss. The capacitive divider has its bottom plates on the low-impedance nodes (vout for the upper capacitor, vss for the lower one) and both top plates on vdiv. Two dummy main units, one at each end of the drawn row, are in the netlist too, with both ends and the body on vss. LVS drops them as shorted devices. The wiring of vdiv is no longer estimated in the netlist, because the extracted layout now carries it.

## Ports

| Port | Direction | Function |
|---|---|---|
| vout | supply | regulated rail, top of the string |
| vss | ground | bottom of the string, rhigh body, lower capacitor |
| vdiv | output | tap to the comparator input |

## Sizes

| Device | Count | Size | Value | Reason |
|---|---|---|---|---|
| main unit, rhigh | 31 | w 0.5 um, l 154.3 um | 500 kOhm | 16 MOhm in total with the trim segment |
| dummy unit, rhigh | 2 | w 0.5 um, l 154.3 um | shorted | equal neighbours for the row's end units |
| trim unit, rhigh | 25 | w 0.5 um, l 6.08 um | 20 kOhm | 1/800 steps, the segment spans one main unit |
| upper capacitor, cap_cmim | 1 | 37.18 um square | 2.08 pF | about 4 pF in total, see below |
| lower capacitor, cap_cmim | 1 | 35.53 um square | 1.90 pF | leaves about 40 fF for the comparator gate and route |

We use the narrowest rhigh (0.5 um), which gives the least area and the least capacitance to the substrate for the resistance. At the typical corner a 0.5 um bar measures 3238 Ohm/um plus 320 Ohm of heads (two bars of 5 and 84 um, op runs in ngspice). At fast_hot the sheet resistance is 25 % lower and the temperature coefficient of -2300 ppm/K takes about 9.5 % more, so 16 MOhm nominal comes to 10.9 MOhm, above the specification's 10 MOhm.

Two sizes keep the instance count at 56, because every rhigh instance costs time in each whole-circuit run. A plain string of 800 units of 20 kOhm would give the same steps. In a 100 us transient at 1 ns steps on one thread, the 56 rhigh of the divider took 18 s, against 81 s for 56 sg13_lv MOS devices.

## Layout

layout/tsk_divider.tcl draws the divider in Magic with the kit's own generators for rhigh and cap_cmim, and wires it on straight tracks. It reads every size from ip/tsk_divider.sp, so a size changed in the schematic reaches the layout at the next build. `make layout` runs it and writes build/layout/tsk_divider.gds. Magic leaves nSD and EXTBlock out of rhigh, so layout/finish_gds.py adds both over every rhigh it finds, 0.18 um past the poly as the kit's PCell draws them. Magic writes rppd the same way, and the script takes every such resistor for rhigh, which holds while the project draws no rppd.

- The 33 main units stand in one row at a pitch of 2 um: a dummy, then lower and upper units in turn (16 lower units at the odd places, 15 upper units at the even ones), then a dummy. Both strings have their centroid at the middle unit.
- Each head rises or falls on a Metal1 stub to a Metal2 track above or below the row. Pairs of the upper string use the inner track and pairs of the lower string the next one, because their spans overlap by one unit.
- The trim segment stands right of the row's top end, at the same pitch, with neighbours joined head to head on Metal1. vdiv leaves the strap between xtrim3 and xtrim2.
- The two capacitors stand under the trim segment, one above the other. TopMetal1 joins both top plates to vdiv. The upper capacitor's bottom plate falls to the vout track on Metal5, and the lower one's reaches the top vss track on Metal3.
- A substrate tap lies under each vss track, and the two tracks are joined at the left.
- The ports are labelled in the top cell: vout and vss on Metal2, vdiv on Metal1.

The cell measures 125 by 173 um, an area of 21,744 um2 (figure tsk_divider.area_um2 of `signoff run signoff/tsk_divider.toml`). doc/layout_tsk_divider.png is generated from the built GDS by `make layout-png`, which runs layout/render.py.

LVS merges series resistors before it compares sizes, within 1 %. Moving the tap by one trim unit changes the merged resistances by 0.25 %, so LVS does not see it, and the resistance row does not either. A tap moved by more than about four trim units, or a main unit carried to the other string, fails LVS.

## Capacitive divider

The capacitive ratio is set 2.5 % above the resistive one. For the first tap this was 0.523 against 0.510 (AC run at 10 MHz, typical corner). When the tap moved to 0.5025, 30 fF went from the upper capacitor to the lower one, which moves the capacitive ratio by the same 0.0075; no AC run was repeated. The string has about 0.24 pF of its own to the substrate, spread along its length. After a step of vout this capacitance makes vdiv lag by up to 2.3 % of the step for tens of microseconds when the capacitors hold exactly the resistive ratio. The larger upper capacitor gives a first step that is slightly too large and cancels most of the lag. The tap time constant is about 4 MOhm times 4 pF, or 16 us.

The total of about 4 pF was planned to hold vdiv within about 2 mV for a kickback of 8 fC. The real comparator kicks about eight times harder, as the next sections show.

## Results

| Figure | tt | slow_cold | fast_hot | Source and run |
|---|---|---|---|---|
| r_mohm, resistance vout to vss | 15.979 | 21.260 | 10.808 | extracted layout, divider_resistance bench, `signoff run signoff/tsk_divider.toml` |
| ratio, vdiv over vout at DC | 0.50188 | 0.50239 | 0.49988 | as above |
| r_mohm | 15.987 | 21.263 | 10.816 | schematic, divider bench with the comparator, `signoff sim signoff/tayskip.toml divider` |
| ratio | 0.50214 | 0.50247 | 0.50026 | as above |
| kickback_mv, vdiv peak to peak | 15.99 | 12.98 | 19.01 | extracted comparator and divider, divider bench, `signoff sim signoff/tayskip.toml divider`, with the early reset |
| residual_mv, see below | -0.07 | 0.07 | -0.20 | as above |
| drift_mv, see below | 5.96 | 2.89 | 8.92 | as above |
| step error of vdiv, share of a vout step | -1.2 % to +1.0 % | | | schematic, first tap, transient of a 10 mV step, stand-in load |
| ratio sigma, 30 mismatch seeds | 0.00056 (0.11 %) | | | schematic, first tap, op with res_typ_mismatch and cap_typ_mismatch, divider alone |

`signoff run signoff/tsk_divider.toml` ended in SIGNOFF PASS: no error in the kit's KLayout DRC deck, an LVS match in netgen, the divider_resistance row met at all three corners on the extracted netlist, and the planted layout fault caught. The divider_resistance bench loads vdiv with an sg13_lv gate of the comparator's input size (8 um by 2 um) and takes the figures from the operating point.

The divider bench powers the divider from its own source at vrail and the comparator from another, so the comparator's current stays out of the resistance. The resistance and the ratio come from the operating point, because the comparator's gate draws no DC current. A 10 us transient with the clock running then gives the kickback over the last five periods and the residual over the last four. Its figures above come from the comparator netlist as it stood when they were run, and they move when the comparator's strobe timing changes.

The step error and the ratio sigma were taken with the first tap (0.510) and an input stage of the same kind as the comparator's (a 2 um by 1 um gate), run by `signoff sim` in a copy of the project kept outside the repository. The ratio sigma of 0.11 % moves the threshold by 1.3 mV at one sigma.

## Kickback residual

The comparator's input pair is off during reset, with its tail floating about a threshold below vdiv, and in deep triode during evaluation, with the tail and the drains at ground. Its 16 um2 of gate draws about 65 fC from vdiv at each strobe and gives it back at the reset, so vdiv falls by 13 to 19 mV. The tap's time constant of about 16 us is far longer than the 1 us period, and the string restores almost none of that charge before the reset returns it. The gate draws no DC current, so the mean of vdiv stays at its operating point. Between resets vdiv therefore sits above that mean by the fall times the share of the period spent in evaluation, and that offset is still on vdiv at the next strobe. The comparator used to stay in evaluation until clk rose, about a third of the period at tt. It now resets 4.6 to 7.4 ns after the strobe rises, as soon as a decision is out (Comparator, section Early reset), and the residual is within 0.2 mV.

The divider bench prints it as residual_mv: vdiv at each strobe less its mean over the period before, the worst of the last four periods, signed. vdiv is read where the strobe passes a tenth of vrail. By half of vrail the tail has begun to fall and part of the new kick is on vdiv already. Read there, a schematic scratch copy of the early reset gave -2.08 mV at fast_hot instead of -0.30 mV. The 10 us run does not settle the tap after the comparator's start, so the period mean stands for the operating point, and drift_mv gives the mean at the last strobe less the operating point. The measurement is tested on known signals in tests/test_divider_residual.py.

All figures below come from the divider bench with the extracted comparator and divider, `signoff sim signoff/tayskip.toml divider --corner tt,slow_cold,fast_hot -j 2`. The figures before the early reset come from the same command on the earlier layout, which reproduced those of the whole-circuit sign-off run. The comparator's ramp later grew from thirty to 34 segments, which moves the strobe 20 to 60 ns later (Comparator, section Results), and the same command then gave residual_mv of -0.07, 0.07 and -0.20 mV again, kickback_mv within 0.01 mV and drift_mv within 0.02 mV of the table.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| residual_mv, with the early reset | -0.07 | 0.07 | -0.20 |
| residual_mv, before | 3.89 | 2.27 | 5.55 |
| kickback_mv, with the early reset | 15.99 | 12.98 | 19.01 |
| kickback_mv, before | 15.73 | 12.87 | 18.57 |
| drift_mv, with the early reset | 5.96 | 2.89 | 8.92 |
| drift_mv, before | 3.39 | 1.37 | 5.32 |

The residual is within 0.5 mV at every corner. kickback_mv and drift_mv grew, and both come from the bench's start. At the operating point the comparator is still unpowered, and its pair sits in triode with the tail and drains at ground, holding the charge of an evaluation. Once powered, the pair gives that charge back, and the tap then settles towards its operating point over tens of microseconds. Before the early reset the pair took the charge again for a third of each period, so less of it was returned on average. drift_mv is this settling, and kickback_mv, the peak-to-peak over the last five periods, includes its slope. A scratch copy of the bench run to 40 us, with the figures read from 35 us on (fast_hot, extracted), showed it:

| Figure, fast_hot, 35 to 40 us | with the early reset | before |
|---|---|---|
| residual_mv | 0.09 | 5.64 |
| kickback_mv | 16.68 | 17.33 |
| drift_mv | 3.11 | 1.81 |

The drift falls by the same factor in both, and by then the kickback is smaller with the early reset than before.

Two fixes were tried on signoff's deck of the divider bench, schematic, with a copy of the netlists kept outside the repository:

| Run, schematic | tt | slow_cold | fast_hot |
|---|---|---|---|
| residual_mv, first cut of the early reset | -0.18 | -0.05 | -0.30 |
| kickback_mv, first cut of the early reset | 13.37 | 12.68 | 14.44 |
| residual_mv, capacitive divider 12 times larger | | | 0.59 |

- Early reset (built). The first cut took a NAND of out_div and out_ref. The built one reads the buffered outputs and is gated by late (Comparator, section Early reset).
- Larger capacitive divider (not taken). Even 12 times the capacitance (about 48 pF, some 32,000 um2 of cap_cmim) left 0.59 mV at fast_hot, and it would stretch the tap's time constant to about 200 us.

The divider itself is unchanged.

## Design failures

- Mid-band lag. The first cut sized the capacitors to the resistive ratio, counting only the gate and the route. An AC run showed the ratio falling to 0.486 near 100 kHz against 0.510 at DC and at 10 MHz. The cause is the string's own capacitance to the substrate, about 0.24 pF spread along its length. A step of vout left vdiv 2.3 % of the step low for tens of microseconds. Raising the capacitive ratio by 2.5 % halved the worst error, to within 1.2 % of the step.
- Simulation cost. The first plan had 109 units, 61 main units of 250 kOhm and a trim segment of 48 units of 15.6 kOhm. A 100 us transient of those 109 rhigh alone at 1 ns steps took 33 s on one thread, close to half of what 56 MOS devices cost. With 500 kOhm main units and 20 kOhm trim units the steps stay finer than 0.25 % of the ratio with 56 instances, and the same transient takes 18 s.
- Lost ratio. The first bench computed the ratio after the op and printed it after the transient. ngspice keeps a `let` vector in the plot where it was made, so the ratio printed empty. The bench now prints both DC figures straight after the op.
- Time step too small. With ngspice's default solver settings the bench's transient stopped at fast_hot at 5.5 us as the comparator decided, in the whole sign-off run. It now uses the settings of the whole-circuit benches (gear, reltol 1e-4, abstol 100 pA, vntol 10 uV, trtol 1, cshunt 2 fF, steps of at most 2 ns), and it ran at all three corners.
- Open vss join. In the first layout the Metal2 bar that joins the two vss tracks at the left stopped 0.1 um short of both. The kit's deck found two M2.b errors there, and LVS refused the bottom tap, which reached vss only through the substrate. The bar now overlaps both tracks.
