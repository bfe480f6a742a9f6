# Divider

The divider tsk_divider sets the regulation threshold. It divides vout down to vdiv, which the comparator compares with the 0.6 V reference. A string of rhigh resistors sets the ratio at DC and a pair of cap_cmim capacitors sets it for fast changes of vout, so vdiv follows each charge packet and holds against the comparator's kickback.

## Structure

The string runs from vout to vss and is built from two unit resistors, each repeated with equal geometry so that the layout can interleave them with dummies as a common centroid.

- 31 main units of 500 kOhm, 15 in the upper string and 16 in the lower one.
- A trim segment of 25 units of 20 kOhm between the two strings. Each trim unit is 1/800 of the string and the 25 of them together equal one main unit.

The tap vdiv is a node of the trim segment, 2 trim units above the lower string. This gives a ratio of 0.5025 and a threshold of 1.1940 V for vref 0.6 V. The ratio moves in steps of 1/800 (0.125 % of vout, about 2.9 mV of threshold) when the tap moves by one trim unit. A main unit carried from the upper string to the lower one moves it by 25 steps. The comment in the netlist says which node names change. The ratio was set from whole-circuit runs, so that the mean output, not the threshold, is centred on 1.2 V. With the first tap, 8 units up for a ratio of 0.5100, the regulation bench gave a mean of 1.172 to 1.174 V at tt, 0.55 V and 4 uA. Six steps down raised the threshold by 17.6 mV, and the same bench then gave 1.188 V.

Every rhigh body terminal goes to vss. The capacitive divider has its bottom plates on the low-impedance nodes (vout for the upper capacitor, vss for the lower one) and both top plates on vdiv. A 20 fF cparasitic stands for the vdiv route to the comparator until the layout is drawn.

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
| trim unit, rhigh | 25 | w 0.5 um, l 6.08 um | 20 kOhm | 1/800 steps, the segment spans one main unit |
| upper capacitor, cap_cmim | 1 | 37.18 um square | 2.08 pF | about 4 pF in total, see below |
| lower capacitor, cap_cmim | 1 | 35.53 um square | 1.90 pF | leaves about 40 fF for the comparator gate and route |

We use the narrowest rhigh (0.5 um), which gives the least area and the least capacitance to the substrate for the resistance. At the typical corner a 0.5 um bar measures 3238 Ohm/um plus 320 Ohm of heads (two bars of 5 and 84 um, op runs in ngspice). At fast_hot the sheet resistance is 25 % lower and the temperature coefficient of -2300 ppm/K takes about 9.5 % more, so 16 MOhm nominal comes to 10.9 MOhm, above the specification's 10 MOhm.

Two sizes keep the instance count at 56, because every rhigh instance costs time in each whole-circuit run. A plain string of 800 units of 20 kOhm would give the same steps. In a 100 us transient at 1 ns steps on one thread, the 56 rhigh of the divider took 18 s, against 81 s for 56 sg13_lv MOS devices.

## Capacitive divider

The capacitive ratio is set 2.5 % above the resistive one. For the first tap this was 0.523 against 0.510 (AC run at 10 MHz, typical corner). When the tap moved to 0.5025, 30 fF went from the upper capacitor to the lower one, which moves the capacitive ratio by the same 0.0075; no AC run was repeated. The string has about 0.24 pF of its own to the substrate, spread along its length. After a step of vout this capacitance makes vdiv lag by up to 2.3 % of the step for tens of microseconds when the capacitors hold exactly the resistive ratio. The larger upper capacitor gives a first step that is slightly too large and cancels most of the lag. The tap time constant is about 4 MOhm times 4 pF, or 16 us.

The total of about 4 pF holds vdiv within about 2 mV for a kickback of 8 fC.

## Results

All figures are from the schematic, simulated in ngspice with the kit's models.

| Figure | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| r_mohm, resistance vout to vss | 15.999 | 21.266 | 10.863 | divider bench, stand-in load |
| ratio, vdiv over vout at DC | 0.50999 | 0.51001 | 0.50997 | divider bench, stand-in load |
| kickback_mv, vdiv peak to peak | 0.55 | 0.16 | 1.55 | divider bench, stand-in load |
| step error of vdiv, share of a vout step | -1.2 % to +1.0 % | | | transient, 10 mV step, stand-in load |
| ratio sigma, 30 mismatch seeds | 0.00056 (0.11 %) | | | op, res_typ_mismatch and cap_typ_mismatch, divider alone |

The divider bench powers the divider from its own source at vrail and the comparator from another, so the comparator's current stays out of the resistance. The resistance and the ratio come from the operating point, because the comparator's gate draws no DC current. A 10 us transient with the clock running then gives the peak-to-peak disturbance of vdiv over the last five periods. Each corner took 2.5 to 4.2 s of wall time under `signoff sim`.

The runs marked stand-in load were made before the comparator netlist existed. They used an input stage of the same kind (a 2 um by 1 um sg13_lv input gate, clocked tail, cross-coupled load), run by `signoff sim` in a copy of the project kept outside the repository. Its kickback is smaller than the 8 fC expected of the real comparator, and the capacitor balance rests on its gate. With the real comparator and the present tap, `signoff sim signoff/tayskip.toml divider` gave r_mohm 15.99, 21.26 and 10.82 and ratios 0.5021, 0.5025 and 0.5003 at tt, slow_cold and fast_hot. Its kickback figure was 17.1, 14.2 and 19.7 mV peak to peak, far above the 8 fC plan. That window still holds the comparator's start, and the cause has not been found yet.

The ratio sigma of 0.11 % moves the threshold by 1.3 mV at one sigma.

## Design failures

- Mid-band lag. The first cut sized the capacitors to the resistive ratio, counting only the gate and the route. An AC run showed the ratio falling to 0.486 near 100 kHz against 0.510 at DC and at 10 MHz. The cause is the string's own capacitance to the substrate, about 0.24 pF spread along its length. A step of vout left vdiv 2.3 % of the step low for tens of microseconds. Raising the capacitive ratio by 2.5 % halved the worst error, to within 1.2 % of the step.
- Simulation cost. The first plan had 109 units, 61 main units of 250 kOhm and a trim segment of 48 units of 15.6 kOhm. A 100 us transient of those 109 rhigh alone at 1 ns steps took 33 s on one thread, close to half of what 56 MOS devices cost. With 500 kOhm main units and 20 kOhm trim units the steps stay finer than 0.25 % of the ratio with 56 instances, and the same transient takes 18 s.
- Lost ratio. The first bench computed the ratio after the op and printed it after the transient. ngspice keeps a `let` vector in the plot where it was made, so the ratio printed empty. The bench now prints both DC figures straight after the op.
- Time step too small. With ngspice's default solver settings the bench's transient stopped at fast_hot at 5.5 us as the comparator decided, in the whole sign-off run. It now uses the settings of the whole-circuit benches (gear, reltol 1e-4, abstol 100 pA, vntol 10 uV, trtol 1, cshunt 2 fF, steps of at most 2 ns), and it ran at all three corners.
