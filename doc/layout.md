# Layout

All five blocks are drawn in Magic, each by one script in layout/ that places the kit's own device generators and wires them on straight tracks. `make layout` builds build/layout/CELL.gds. layout/finish_gds.py then adds the nSD and EXTBlock layers that Magic leaves out of rhigh, which the kit's DRC and LVS need, and layout/isolbox.py gives each of the pump's deep n-well rings the recognition layer and text of the kit's isolbox. Each script reads the device sizes from the block's schematic, so a size changed in ip/ reaches the layout at the next build.

| Cell | Size, um | Area, um2 | Picture |
|---|---|---|---|
| tsk_divider | 125 by 173 | 21,744 | doc/layout_tsk_divider.png |
| tsk_comparator | 84.6 by 197.9 | 16,736 | doc/layout_tsk_comparator.png |
| tsk_drivers | 146.7 by 71.9 | 10,548 | doc/layout_tsk_drivers.png |
| tsk_pump | 463.9 by 583.2 | 270,571 | doc/layout_tsk_pump.png |
| tsk_clockgen | 71.1 by 105.8 | 7,522 | doc/layout_tsk_clockgen.png |

The areas are the figures CELL.area_um2 of `signoff run signoff/tsk_divider.toml`, `signoff run signoff/tsk_comparator.toml`, `signoff run -j 2 signoff/tsk_drivers.toml`, `signoff run -j 2 signoff/tsk_pump.toml` and `signoff run -j 2 signoff/tsk_clockgen.toml`. The pictures are generated from the built GDS by `make layout-png` (layout/render.py).

## Divider

The 31 main units stand in one row at a 2 um pitch, with a dummy unit at each end. Lower and upper units alternate, so both strings have their centroid at the middle unit. Metal1 stubs rise or fall to Metal2 tracks above and below the row, which join the units in series. The 25 trim units sit to the right of the row's top end, with the tap vdiv strapped between the second and third trim units. The two capacitors of the capacitive divider stand under the trim segment, side by side in the column, with their top plates joined on TopMetal1. A substrate tap lies under each vss track.

## Comparator

The 4 pF on vref is four MIM units at the bottom of the cell, with the 750 um ramp resistor, drawn as 30 straight segments, and the 30 fF ramp capacitor above them. The matched rows follow: the input pair, the cross-coupled NMOS with the tail, and the cross-coupled PMOS. Above them come the reset PMOS and the output buffers, each row with the early reset's devices in a side group right of its symmetric part, then the vout logic (level shifter loads, latch, rail detector and strobe delay) in a PMOS and an NMOS row, and the vin logic (clock input, level shifter pull-downs and start-up gate) in two rows at the top. Each PMOS row has its own n-well, so vin and vout PMOS never share one.

- The input pair is drawn as div1 and ref1 over ref2 and div2, one unit of each side in each row on opposite diagonals.
- The cross-coupled pairs are mirrored about the StrongARM's axis, and every matched row ends in a shorted dummy.
- The drain and output pairs have mirrored trunks and tracks. strobe and tail each have two mirrored trunks, so they couple alike into both sides.
- The level shifter's outputs high and high_bar are never routed beside each other or beside a swinging net of the vout logic, latch_div, latch_ref and the early reset's armed and armed_bar included. set_gate is kept off above and below.
- A side group's terminals do not move a trunk, so the early reset left the strobe delay's trunks and tracks in the vout rows where they were.

Every routed net carries a label in the top cell, so benches probe the extracted netlist by the schematic's names. The cell is 84.6 um by 197.9 um, 16,736 um2 (tsk_comparator.area_um2 of `signoff run signoff/tsk_comparator.toml`). The early reset made it 3.6 um taller, from 16,431 um2, an area growth of 305 um2 or 1.9 %.

## Drivers

The drivers lie between the clock generator below and the pump above. Each driver is a column. Branch A's four columns run from the left edge to the cell's vertical axis: the odd main driver, the even main driver, and the x and y boost drivers. Branch B is the mirror image of branch A about the axis. Five rows cross all columns, from the phase inputs at the bottom to the plates at the top:

| Row | Devices | n-well |
|---|---|---|
| logic_n | NMOS of the boost drivers' phase inverters and NAND gates | none |
| logic_p | PMOS of the same gates | vin |
| drive_n | NMOS of the main drivers and the vin plate drivers, the level shifters' pull-downs, NMOS of the vout plate drivers | none |
| shift_p | the level shifters' loads and the vout plate drivers' PMOS | vout |
| drive_p | PMOS of the main drivers and the vin plate drivers | vin |

The wiring follows the comparator's: Metal2 stubs rise from sources, drains and guard rings to Metal3 tracks above each row and fall from gates to tracks below it, and Metal4 trunks join the rows. Every device has its own guard ring.

- The multi-finger devices use the generator's fingers, with their gates joined by the generator: 20 and 10 fingers of 8 um for the main PMOS, 6 and 3 of 5 um for the main NMOS, and 2 for the odd driver's first PMOS. Every source and drain strip rises to its track.
- The last stages get wide straps. In the channels above drive_n and drive_p the vss and vin tracks and the main plates are 1.5 um wide. vin and vss have trunks of 2.1 um at both side edges, and vout one of 1.5 um on the axis. The main plates keep 1.5 um on their trunks and to their pins.
- The twelve plate outputs leave on Metal4 at the top edge, in the pump's port order from a_main_odd at the left to b_boost_y_out at the right, at a pitch of about 12 um. vout leaves at the top edge on the axis.
- The eight phase inputs leave on their trunks at the bottom edge, branch B's mirrored.
- vin and vss are labelled on the left trunks. The right trunks are the same nets, joined to the left ones by every supply track.

### Mirroring

A mirror image reverses the order of branch B's outputs along the top edge. We keep the pump's port order with a pin channel above drive_p, which carries each output from its trunk to its pin. Everything below the pin channel, devices, tracks and trunks, is mirrored about the axis. In the pin channel branch B's outputs cross each other, and b_main_odd runs about 50 um from its trunk over B's odd driver at the right to its pin beside the axis. Branch B's plates therefore carry more wiring than branch A's (table below).

### N-wells

Each PMOS row has one n-well. The vout well of shift_p holds only the level shifters' loads and the vout plate drivers' PMOS, so no vin PMOS shares it. It lies 4.8 um below the vin well of drive_p and 20 um above the vin well of logic_p, against the 1.8 um that the kit's deck asks between n-wells of different nets.

### Level shifters

shifted, shifted_bar, set_gate and reset_gate are held only weakly between edges. The script lets no net but a supply run on a track or trunk slot beside one of them. In the extracted netlist the largest coupling between a shifter's own nodes is 1.27 fF, from shifted to shifted_bar. The largest to a plate are 0.94 fF from shifted_bar to the vout plate that it drives and 0.83 fF from shifted to the vin plate of the same phase.

The bench prints how far these nodes pass their rails in the judged period, with vout held at 1.155 V:

| Nodes | Rail | Extracted, most past the rail, mV | Schematic, mV |
|---|---|---|---|
| shifted, shifted_bar | vout | 12.8 (tt) | 22.7 (fast_hot) |
| shifted, shifted_bar | vss | 5.9 (fast_hot) | 4.2 (fast_hot) |
| set_gate, reset_gate | vin | 32.1 (slow_cold) | 31.0 (tt) |
| set_gate, reset_gate | vss | 30.9 (tt) | 34.8 (tt) |

The extracted column comes from `signoff run -j 2 signoff/tsk_drivers.toml` and the schematic column from `signoff sim signoff/tsk_drivers.toml drivers_edge --corner tt,slow_cold,fast_hot --schematic -j 2`. At no corner does the extracted wiring add more than 1.7 mV to one of these figures, and it lowers most of them.

### Size and wiring

The cell is 146.7 um by 71.9 um, 10,548 um2 (tsk_drivers.area_um2), and its extracted wiring is 608.9 fF (tsk_drivers.wiring_fF), both from `signoff run -j 2 signoff/tsk_drivers.toml`.

The schematic carried estimated wire loads to vss on the plates: 50 fF on each odd main plate, 30 fF on each even main plate and 10 fF on each boost plate. We removed them, because the extracted netlist now carries the cell's own wiring. The wiring from the pins to the pump's plates belongs to the top level and is in neither figure. The extracted figure of a net below is all its wiring capacitance, to vss and to other nets, from the same run.

| Net | Estimate, fF | Branch A, fF | Branch B, fF |
|---|---|---|---|
| main_odd | 50 | 55.7 | 65.9 |
| main_even | 30 | 37.0 | 43.2 |
| boost_x_in | 10 | 10.7 | 9.8 |
| boost_y_in | 10 | 11.3 | 18.1 |
| boost_x_out | 10 | 7.1 | 10.7 |
| boost_y_out | 10 | 5.9 | 19.9 |
| shifted | none | 6.8 | 6.8 |
| shifted_bar | none | 10.1 to 10.2 | 10.1 to 10.2 |
| set_gate | none | 9.8 | 9.8 |
| reset_gate | none | 10.1 | 10.1 |

The level shifters' nodes are the same in both branches, because they lie below the pin channel. B's extra plate wiring is the pin channel's. It adds up to 14 fF to a vout boost plate, which drives 76 fF of boost capacitors.

### Plate edge

signoff/tsk_drivers.toml judges the extracted drivers in benches/drivers_edge.sp. The clock generator's schematic makes the phases from the fixtures' clock source on pclk, the pump's schematic is the load, the fixtures' cell source feeds vin, and vout is held at 1.155 V through 10 Ohm. The bench judges the period from the rising clock edge at 4.5 us, when the pump has settled, and prints every edge of the odd and even main plates of both branches. The row takes the slowest odd one.

| Corner | Odd plate, extracted, ns | Odd plate, schematic, ns | Even plate, extracted, ns |
|---|---|---|---|
| tt | 1.30 | 1.23 | 1.45 |
| slow_cold | 5.01 | 4.77 | 5.90 |
| fast_hot | 0.63 | 0.59 | 0.62 |

The extracted figures come from `signoff run -j 2 signoff/tsk_drivers.toml` and the schematic ones from the `signoff sim` run above. The limit is 16 ns, the clock generator's shortest delay step, at fast_hot. At the plates the closest main and boost edges, each taken at half its swing, are 11.1 ns apart at fast_hot, 21.3 ns at tt and 40.9 ns at slow_cold (gap_boost_plates_ns of `signoff sim crossings/tayskip_crossings.toml clockgen --corner tt,slow_cold,fast_hot -j 2`, all schematics). An edge of 16 ns spends about 8 ns from half its swing to 90 %, so at every corner the main plate is past 90 % before the boost plate is halfway.

The edge is short because the stage capacitors' top plates float until the boost opens, so it drives only the bottom plates and the wiring. The transfer that follows pulls a high plate down for some tens of nanoseconds (Crossings, section Findings, on the main plates with slow PMOS at 0 C). That is the work for which the architecture gives the last stage about 40 ns into 31 pF, and this row does not judge it.

### Design failures

- Mirror against port order. A branch B drawn as the mirror image of branch A put its outputs along the top edge in the reverse of the pump's port order. The pin channel restores the order, at the cost of B's longer plate wiring above.
- A bump taken for an edge. The bench first searched each plate edge from the time its phase passed 10 % of vin and took the next crossings of 10 % and 90 %. On the schematic at fast_hot the odd phase of branch B bumped back above 10 % of vin just after it fell, and the low plate then passed 10 % as the boost opened a transfer, so one edge came out as 490 ns. Each edge is now anchored at the plate's first crossing of half of vin after its phase's, and runs from the last crossing of 10 % before it to the first of 90 % after it (the reverse when falling).
- Probes through a loop variable. The bench's first probes of the level shifters' nodes were built from a loop variable, and found no vectors in the extracted netlist, because signoff renames probes to the flat names where they are written out. The probes are now written out in full.
- The first build passed the kit's DRC and matched in LVS, so neither needed a change.

## Pump

Branch A lies left of a vertical axis and branch B is its mirror image. From the axis outward each branch has four Metal4 boost trunks, the column of its four switch pairs, the TopMetal1 straps of its three stage nodes, its three stage capacitors stacked with stage 1 at the bottom, and the Metal5 trunks of its two main plates at the outer edge. The vin strap runs along the bottom on TopMetal1. The output capacitor spans the top, between the vout strap on TopMetal1 below it and the vss strap on Metal5 above it. A substrate tap runs up the axis between the switch columns and meets the output capacitor's bottom plates. The cell is 463.9 um by 583.2 um, 270,571 um2.

- Each stage capacitor is twelve MIM units of 29.8 um, drawn as two strips of six that lie across the branch. Each strip's top plate meets its node strap at the inner end, and its bottom plate the main trunk at the outer end. The even trunk touches the middle stage, and the odd trunk, further out, takes the outer two by Metal5 links.
- The output capacitor is 154 units of 29.4 um in 14 columns of 11. The generator ends each column's top plate in a 1.64 um tab, which is led down to the vout strap.
- The switch pair is one cell, placed eight times. Its deep n-well holds the p-well of the six NMOS devices: the twins side by side at the top, each clamp under its twin's gate with its drain on the gate's line, and the two p-well selectors beside the clamps. The deep n-well selectors stand in their own n-well right of the ring, and the two boost capacitors above it.
- Each gate leaves its twin's top contact on Metal2 and rises through a stack into a TopMetal1 tab of its capacitor's top plate, so a gate node stays within the cell and away from the stage plates. The twin's bottom contact runs straight down to its clamp.
- send and receive leave the cell on Metal4 trunks left of the ring to TopMetal1 pads, where the node straps meet them, and the clamp net runs on a trunk right of the selectors. The inner switches join it to receive above the cell. The output switches take the other branch's node 3 by lines that cross under them at one height, A's on Metal3 and B's on Metal5. Mirror images of a crossing pair would meet, so this is the one place where B is not A mirrored.

Every routed net carries a label in the top cell by its flat name, so x1/n of the schematic is x1_n, as in xbranch_a_xswitch1_gate_in or a_node3.

### Schematic

ip/tsk_pump.sp holds the same unit arrays as the layout, each unit an instance. At the typical corner of the kit's cap_cmim model a stage is 16.04 pF, against 16.02 pF for the single 103.3 um plate before, and the output capacitor 200.4 pF, against 199.95 pF for four 182.5 um plates. The isolbox is now 13.45 um by 14.25 um, the deep n-well of 12.6 um by 13.4 um with its ring, where it was 12 um by 14 um. The kit's isolbox cell and its LVS deck take that outer size as the device's w and l.

The estimated loads that the extraction now carries were taken out. They and the extracted capacitance of the same nets, from build/layout/tsk_pump.spice of the run below, each net's capacitors to all other nets summed:

| Net | Estimate removed | Extracted, in all | Extracted, to vss |
|---|---|---|---|
| gate_in of each switch | xwire_in, 3 fF | 4.9 to 5.0 fF | 1.2 to 1.5 fF |
| gate_out of each switch | xwire_out, 3 fF | 4.45 fF | 1.35 to 1.44 fF |
| node1 and node2 | xwire1 and xwire2, 20 fF | 94 fF | 21 fF |
| node3 | xwire3, 20 fF | 102 fF | 28 fF |
| main_odd | xplate1, 152 fF | 279 fF | 200 fF |
| main_even | xplate2, 76 fF | 135 fF | 91 fF |

- Of each gate node's load, 0.96 fF (gate_in) and 0.70 fF (gate_out) couple to its own capacitor's bottom plate, which the same driver lifts, and 0.42 fF joins the two gates of a pair. The boost capacitors were left as they were.
- Of each stage node's load, 36 fF lie in parallel with its own stage capacitor, from the top plates' TopMetal1 over the bottom plates' Metal5 past the MIM, and 12 fF couple it to each neighbouring stage node.
- The extracted cell holds 2,091 fF of wiring in all (tsk_pump.wiring_fF).

### Netlist

Magic's extraction knows no isolbox, since the deep n-well is a layer there and not a junction. `make` therefore builds build/layout/tsk_pump.spice from the built GDS, and signoff/tsk_pump.toml names it as the pump's extracted netlist, which signoff matches against the schematic and simulates.

- layout/tsk_pump_extract.tcl extracts the flattened layout with Magic, every capacitor kept, and names each deep n-well's p-well and deep n-well from Magic's nets at that place.
- layout/isolbox.py adds one kit isolbox for each, at its outer size, between those two nets and vss, under the schematic's name (xbranch_a_xswitch1_xisolbox). It fails on a net with no label, on nets that no isolbox of the schematic joins, on a count other than the schematic's, on a substrate other than vss and on a missing file.

### Sign-off

From `signoff run -j 2 signoff/tsk_pump.toml` on commit b4bd067, which took 68 s of wall time and 106 s of CPU time (user and system), two simulations at a time:

| Check | Result |
|---|---|
| drc, the kit's KLayout deck | one rule: MIM.gR |
| lvs | not judged, see below |
| pex, the pump's netlist matched against the schematic | match, 2,091 fF of wiring |
| pump_current, uA, at least 6, vin 0.5 V (extracted) | tt 8.09, slow_cold 7.20, fast_hot 8.64 |
| fault pump_clamp_own_node | caught |

- MIM.gR is the kit's recommended limit of 174,800 um2 of MIM on a chip. The specification's 200 pF output capacitor and six 16 pF stages, all cap_cmim, need 197,898 um2 with the boost capacitors, so the pump alone exceeds it.
- lvs fails in signoff itself. For a cell with an isolbox signoff extracts the layout with the kit's KLayout deck, but its reading of the schematic for that deck knows no isolbox ("uses isolbox, which is neither a defined subcircuit nor a device of the kit"). The match of the pump's own netlist with the schematic, in pex, stands in for it. Run by hand on the built GDS, the kit's deck finds the eight isolboxes, 191.66 um2 each, on the labelled p-wells, but it joins nBuLay to no other layer, so their deep n-well terminals stand apart from the rings' nets.
- The planted fault tests/faults/pump_clamp_own_node.patch joins the clamp of branch B's output switch to its own node 3. pex reports a netlist that does not match as an error, not a failure, so the fault is caught by `signoff extract signoff/tsk_pump.toml tsk_pump`, which fails with "is not an extraction of this cell".
- The same row on the schematic, without the removed loads, gave 8.31 uA at tt and 7.41 uA at slow_cold (`signoff sim signoff/tsk_pump.toml pump_current --corner tt,slow_cold --at vdd=0.5 --schematic`, run one corner at a time). The extracted pump delivers 2.6 % and 2.8 % less.

### Design failures

- Isolated p-well. Magic's deep n-well generator overlaps its ring with the deep n-well by 0.365 um, but around transistors in the p-well the kit's rules want 0.62 um (nmosi.d), and the devices' active area 1.24 um inside the deep n-well (nmosi.b). The ring is widened inward to 0.7 um, and the deep n-well grew from 12 um by 14 um to 12.6 um by 13.4 um to keep the devices clear.
- Buried layer beside the deep n-well. With the deep n-well selectors' n-well joined to the ring, the kit's DRC derived a buried layer under the joined shape too close to the deep n-well (NBL.b), and the two guard rings' active areas were 0.15 um apart (Act.b). Their n-well now stands 0.62 um clear of the ring, joined to it by Metal1.
- Wells as wires. The guard rings of the p-well and of the deep n-well met only through the wells, and LVS counts a terminal fed only through a well as open. Every ring now has Metal1 to its neighbours.
- Output capacitor's tabs. The first vout strap reached 0.5 um into the columns' ends, 0.4 um from the MIM (MIM.e) and with notches under 1.64 um beside the generator's tabs (TM1.b). Links drawn at each plate's left edge then missed the tabs, which sit at the column's centre, and left all 14 columns open in LVS. The strap now keeps 1.64 um from the plates, and each centre tab is led down to it.
- Isolbox size. The layout first read the schematic's isolbox size as the deep n-well's, so once the schematic gave the outer size, each build grew the well by its ring. The script now takes the deep n-well as the outer size less the ring.

## Clock generator

The five delay resistors stand in one array on the axis. Each is folded into two 40 um halves that meet on Metal2 at the bottom, so both ends of every resistor lie at the array's top, beside the gates they join. The strips run, left to right, a dummy, branch A's even and odd delays, the clock delay, branch B's odd and even delays and a second dummy. Each branch's two delay capacitors stand in a column beside the top of the array, the odd one above the even one. The gates stand in rows, and each row holds whole gates with their NMOS and PMOS side by side:

- At the bottom, the input buffer on the axis, with pclk's pin on the bottom edge.
- Beside the array, five rows on each side, from the bottom up the y boost's NOR, the two boost inverters, the x boost's NAND and the two main NORs.
- Above the array, the delay row with each branch's four delay inverters either side of the clock delay's capacitor, and above it the clock row with the clock delay's inverters and the late clock.
- At the top edge, the eight phase pins in the order of the drivers' inputs: a_main_odd, a_main_even, a_boost_x, a_boost_y, b_main_odd, b_main_even, b_boost_x and b_boost_y.

Sources, drains and guard rings rise on Metal2 to Metal3 tracks above their row, and gates fall to tracks below it. The delays' second inverters are flipped, with their gates up, so each meets the inverter before it on one track. A net on more than one channel runs on a Metal4 trunk, and vin and vss run on trunks at both edges. The capacitors' top plates leave on TopMetal1 to pads, and their bottom plates meet on a Metal5 spine that drops to vss. Every routed net carries its flat name in the top cell (xbranch_a_xodd_delay_slow for xbranch_a/xodd_delay/slow), so benches probe the extracted netlist by the schematic's names.

Branch B is drawn as the mirror image of branch A about the vertical axis:

- Every device of branch B, and every track of a net of branch B, mirrors its twin in branch A, and every trunk of branch B takes the mirrored slot of its twin's.
- A scratch comparison of the built layout with its own mirror image, from the input row's channel up to the top of the delay row's channels, found the devices, the n-wells, Metal1, the resistors, the capacitors and Metal5 to TopMetal1 identical. Metal2, Metal3 and Metal4 differ by 0.3 %, 3.8 % and 7.3 % of their area, nearly all of it from the shared clock path. clock_a runs across branch A's half of the delay row's lower channel to the clock delay's input, and its trunk climbs about 40 um higher than clock_b's.
- The resistor strips all stand the same way, and the dummies give every strip a neighbour on each side. Each branch's strips, folds and tracks mirror the other branch's.
- The capacitors have no dummies. The two of a column differ only in what lies beyond their outer edges, and each mirrors its twin in the other branch together with its pad and trunk.
- The slow nodes have no neighbour on any track, and each of their trunks has a free slot on either side. late_a and late_b, and clock_a and clock_b, never run side by side, and no two signals' trunks take neighbouring slots. late_a and late_b each feed a NOR gate in both branches, so each has a trunk on each side and crosses the axis only in the clock row.

The cell is 71.1 um by 105.8 um, 7,522 um2 (tsk_clockgen.area_um2 of `signoff run -j 2 signoff/tsk_clockgen.toml`). The resistor array sets the height of the side rows, and the capacitor columns beside it set the width.

### Gaps

`signoff run -j 2 signoff/tsk_clockgen.toml` ended in SIGNOFF PASS, with no error in the kit's KLayout DRC, a match in netgen LVS and phase_gap met at all three corners on the extracted block. The schematic column comes from `signoff sim signoff/tsk_clockgen.toml clockgen --corner tt,slow_cold,fast_hot --schematic -j 2`. The last column is the same command on the schematic as it was before the layout, with narrow gates and one 80 um resistor in each delay.

| Corner | phase_gap, extracted, ns | schematic, ns | schematic before the layout, ns |
|---|---|---|---|
| tt | 25.66 | 24.02 | 22.91 |
| slow_cold | 47.95 | 44.78 | 43.97 |
| fast_hot | 14.96 | 14.30 | 13.06 |

The least gap is at fast_hot, where the drivers take 2.7 ns of it. The drivers take the most at slow_cold, 9.4 ns from a phase's edge to the end of its plate's edge less the time from the next phase's edge to the start of that plate's edge, which sets the limit of 10 ns. Those driver times come from a scratch script on the sign-off run's waveforms, at 10 % and 90 % of each plate's swing.

### Parasitics

The extracted block carries 570.0 fF of wiring (tsk_clockgen.wiring_fF of the sign-off run). The schematic has no estimated wire loads, so all of it is new to the simulation. On each delay section's slow node, the wiring adds to the 60.5 fF of the MIM (the kit's model at tt):

| Delay section | Slow node | Wiring, fF (extracted) |
|---|---|---|
| branch A, odd | xbranch_a_xodd_delay_slow | 6.80 |
| branch A, even | xbranch_a_xeven_delay_slow | 9.12 |
| branch B, odd | xbranch_b_xodd_delay_slow | 6.75 |
| branch B, even | xbranch_b_xeven_delay_slow | 8.77 |
| clock | xclock_delay_slow | 7.47 |

The even sections' nodes carry about 2 fF more than the odd ones, because the even capacitor is the lower one in its column and its trunk is 9.5 um longer. Between the branches the even nodes differ by 0.35 fF, because branch A's couples 1.0 fF to clock_a's run in the delay row's lower channel.

To find which parasitics move the gaps, we removed the wiring capacitance of one group of nets at a time from scratch copies of the sign-off run's extracted netlist and ran the same deck. The table gives phase_gap in ns.

| Wiring removed | tt | slow_cold | fast_hot |
|---|---|---|---|
| none | 25.66 | 47.95 | 14.96 |
| all | 22.40 | 41.44 | 13.46 |
| the slow nodes | 24.00 | 44.52 | 14.04 |
| the delays' first inverters' outputs | 24.13 | 44.86 | 14.41 |
| late_a and late_b | 24.25 | 43.52 | 14.42 |
| the delays' outputs, odd_late and even_late | 25.69 | 48.04 | 14.97 |
| clock_a and clock_b | 26.28 | 50.51 | 15.19 |
| the eight phase outputs | 25.96 | 49.17 | 15.08 |
| every other net | 25.63 | 48.00 | 14.92 |

- Three parasitics lengthen the least gap by more than 1 ns at tt and slow_cold: the slow nodes' wiring (1.7 and 3.4 ns), the wiring on the delays' first inverters' outputs (1.5 and 3.1 ns) and the wiring of late_a and late_b (1.4 and 4.4 ns).
- The wiring of clock_a and clock_b shortens it by 2.6 ns at slow_cold, and the phase outputs' by 1.2 ns. There the least gap is branch A's step from the y boost falling to the even phase falling. The y boost follows clock_a at the far end of its wiring, while the even phase waits for the clock delay.
- At fast_hot no group moves it by 1 ns. The slow nodes come nearest, with 0.9 ns.
- With all wiring removed, the extracted block is 1.6 ns (tt) to 3.3 ns (slow_cold) quicker than the schematic. Its transistors carry pre_layout=0, which changes the overlap and charge lengths of the kit's transistor model from those it takes for a schematic.

### Packet and strobe

The delays also set when branch B's packet lands after the falling edge, and the extracted strobe must follow half of it. We ran the pump bench with the drawn clock generator, `signoff sim CONFIG pump --corner tt,slow_cold,fast_hot,CROSSINGS -j 2`, where CONFIG is a scratch copy of crossings/tayskip_crossings.toml in build/ that also gives the clock generator's layout. The strobe times are those of the extracted comparator with 34 segments, and the last column the margin with the schematic before the layout (Crossings, section Packet and strobe).

| Corner | packet_b_ns, drawn clock generator | t_strobe_ns, extracted comparator | Strobe after the packet, ns | Before, ns |
|---|---|---|---|---|
| tt | 132.4 | 269 | 137 | 148 |
| slow_cold | 284.9 | 408 | 123 | 143 |
| fast_hot | 77.4 | 172 | 95 | 101 |
| ss_hot | 188.7 | 329 | 140 | 155 |
| ff_hot_low | 96.9 | 181 | 84 | 91 |
| ff_cold | 86.6 | 205 | 118 | 126 |
| sf_cold | 171.3 | 319 | 148 | 161 |
| sf_hot | 130.6 | 265 | 134 | 144 |
| fs_cold | 194.7 | 284 | 89 | 105 |
| fs_hot | 139.2 | 234 | 95 | 106 |
| ss_passives_fast | 255.0 | 285 | 30 | 40 |
| ff_passives_slow | 94.7 | 255 | 160 | 171 |

The strobe follows half of branch B's packet at every corner and crossing, by 30 ns at the least (ss_passives_fast). At ss_passives_fast and slow_cold the pump's current stayed within 0.1 % of a run with the schematic before the layout (`signoff sim crossings/tayskip_crossings.toml pump --corner ss_passives_fast,slow_cold -j 2`), and its input power rose by 0.7 and 0.8 %.

### Design failures

- Wiring on weak gates. The first drawings put the NMOS and the PMOS in rows of their own, used the narrow gates of the schematic and drew each delay resistor as one 80 um strip, with its two ends 83 um apart. Their nets carried 5 to 40 fF of wiring each, as much as the gates they drive. The gaps grew by 22 to 32 % over the schematic's, and with the second of them half of branch B's packet landed 56 ns later at ss_passives_fast (302.4 ns against 245.9 ns), 17 ns after the extracted strobe. The rows now hold whole gates, the delays' second inverters are flipped and each resistor is folded so that its ends meet the gates. That alone brought branch B's x boost at ss_passives_fast from 226.9 ns to 216.8 ns after the falling edge. The input buffer, the delays' inverters, the late clock and the two main NORs are now twice as wide, which brought it to 181.5 ns and left the least gap at fast_hot at 14.96 ns, against 14.71 ns with the narrow gates. These times come from scratch runs of the clock generator bench on each drawing.
- Phases coupled on neighbouring trunks. In the first routing the trunks of a_boost_x and a_boost_y ran side by side for most of the cell's height and coupled 17 fF, and a_boost_x coupled 16 fF to a_main_even. No two signals' trunks now take neighbouring slots.
- A short through a shared channel. At one stage the resistors' lower ends dropped into the channel above the input buffer, which stands under the array. A resistor's Metal2 stub falling to its track overlapped an input device's stub rising to another, and joined clock_a to b_main_odd. LVS found it. The resistors' ends are now all at the top.
- Resistor heads under the delay row. The delay row's innermost inverters first stood over the array's outer strips, and their gates' stubs met the resistor heads' stubs in the same channel (M2.b). The delay row now keeps clear of the array's width.
- One n-well across the axis. The first drawing with whole gates in a row merged the n-wells of branch A's and branch B's innermost PMOS into one across the middle, over the resistor array. LVS still matched, and the picture showed it. Wells now merge only between neighbouring PMOS.
- Via1 endcap. A dummy's lower head joins the array's ring through a Via1. Its Metal2 stub first ended at the via's centre, short of the endcap that M2.c1 asks for, and now runs past it.

Not run: the clock generator bench with mismatch, and the clock generator bench on the drawn block at the crossing corners other than ss_passives_fast, where a scratch run gave a least gap of 36.2 ns.

## Sign-off

Each drawn block has a configuration of kind analog in signoff/, which runs the kit's KLayout DRC, netgen LVS and one row on the extracted block at tt, slow_cold and fast_hot. For the pump the match of its own netlist in pex stands in for LVS (section Pump). signoff/tayskip.toml gives all five layouts, with the pump's own netlist as its extraction, so every whole-circuit run simulates the five extracted netlists. The top level is not drawn, so the wiring between the blocks is in no netlist.

| Configuration | Row | Limit |
|---|---|---|
| signoff/tsk_divider.toml | divider_resistance, resistance from vout to vss | at least 10 MOhm |
| signoff/tsk_comparator.toml | decision_time, strobe to latched decision with 10 mV at vdiv | at most 100 ns |
| signoff/tsk_drivers.toml | plate_edge, slowest 10 to 90 % edge of the odd main plate into the pump | at most 16 ns |
| signoff/tsk_pump.toml | pump_current, mean current into vout held at 1.155 V, vin 0.5 V | at least 6 uA |
| signoff/tsk_clockgen.toml | phase_gap, least time from a phase's edge to the next edge of its sequence at the drivers' inputs | at least 10 ns |

The planted layout fault tests/faults/divider_trim_links_swapped.patch swaps the two links from the main row to the trim segment, which moves the tap by 21 trim units and the threshold by about 60 mV. LVS catches it, because the merged resistance from vout to vdiv falls by 5 %. A tap moved by up to four trim units changes that resistance by less than the 1 % that LVS allows, and only the whole-circuit mean would show it.

## Design failures

- Coupled level-shifter outputs. high and high_bar are held only by weak PMOS loads between clock edges. In the first routing they ran on neighbouring tracks and coupled 13.7 fF, and at each falling clock edge the falling output kicked the other 0.11 V below ground. The whole-circuit run at tt, 0.5 V and 4 uA then gave 1.357 V of gate oxide stress on the strobe gate that high_bar drives. With the two apart, high_bar still shared a trunk slot's neighbour with strobe (7.0 fF), the strobe's rise kicked it 80 mV above vout, and the runs at 0.65 V gave 1.34 to 1.38 V on the level shifter's pull-down. The router now keeps high and high_bar off any track or trunk slot beside each other and beside strobe, strobe_bar, late, late_bar, above and below, which leaves 3.7 fF between them and 1.6 fF to strobe. The rail detector's sense node, as weakly held, gets the same rule.
- Further failures of the comparator's layout (resistor split, wire load of the first routing, routing asymmetry, latch memory, strobe edge, DRC of the kit's generator) are in doc/comparator.md.
