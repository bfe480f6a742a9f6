# Layout

The comparator, the divider and the clock generator are drawn in Magic, each by one script in layout/ that places the kit's own device generators and wires them on straight tracks. The pump and the drivers are not drawn yet. `make layout` builds build/layout/CELL.gds. layout/finish_gds.py then adds the nSD and EXTBlock layers that Magic leaves out of rhigh, which the kit's DRC and LVS need. Each script reads the device sizes from the block's schematic, so a size changed in ip/ reaches the layout at the next build.

| Cell | Size, um | Area, um2 | Picture |
|---|---|---|---|
| tsk_divider | 125 by 173 | 21,744 | doc/layout_tsk_divider.png |
| tsk_comparator | 84.6 by 197.9 | 16,736 | doc/layout_tsk_comparator.png |
| tsk_clockgen | 71.1 by 105.8 | 7,522 | doc/layout_tsk_clockgen.png |

The areas are the figures CELL.area_um2 of `signoff run signoff/tsk_divider.toml`, `signoff run signoff/tsk_comparator.toml` and `signoff run -j 2 signoff/tsk_clockgen.toml`. The pictures are generated from the built GDS by `make layout-png` (layout/render.py).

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

Not run: the whole-circuit benches with the drawn clock generator, which signoff/tayskip.toml does not give yet, the clock generator bench with mismatch, and the clock generator bench on the drawn block at the crossing corners other than ss_passives_fast, where a scratch run gave a least gap of 36.2 ns.

## Sign-off

Each drawn block has a configuration of kind analog in signoff/, which runs the kit's KLayout DRC, netgen LVS and one row on the extracted block at tt, slow_cold and fast_hot. signoff/tayskip.toml gives the divider's and the comparator's layouts, so every whole-circuit run simulates their extracted netlists. It does not give the clock generator's layout yet, so those runs still simulate its schematic.

| Configuration | Row | Limit |
|---|---|---|
| signoff/tsk_divider.toml | divider_resistance, resistance from vout to vss | at least 10 MOhm |
| signoff/tsk_comparator.toml | decision_time, strobe to latched decision with 10 mV at vdiv | at most 100 ns |
| signoff/tsk_clockgen.toml | phase_gap, least time from a phase's edge to the next edge of its sequence at the drivers' inputs | at least 10 ns |

The planted layout fault tests/faults/divider_trim_links_swapped.patch swaps the two links from the main row to the trim segment, which moves the tap by 21 trim units and the threshold by about 60 mV. LVS catches it, because the merged resistance from vout to vdiv falls by 5 %. A tap moved by up to four trim units changes that resistance by less than the 1 % that LVS allows, and only the whole-circuit mean would show it.

## Design failures

- Coupled level-shifter outputs. high and high_bar are held only by weak PMOS loads between clock edges. In the first routing they ran on neighbouring tracks and coupled 13.7 fF, and at each falling clock edge the falling output kicked the other 0.11 V below ground. The whole-circuit run at tt, 0.5 V and 4 uA then gave 1.357 V of gate oxide stress on the strobe gate that high_bar drives. With the two apart, high_bar still shared a trunk slot's neighbour with strobe (7.0 fF), the strobe's rise kicked it 80 mV above vout, and the runs at 0.65 V gave 1.34 to 1.38 V on the level shifter's pull-down. The router now keeps high and high_bar off any track or trunk slot beside each other and beside strobe, strobe_bar, late, late_bar, above and below, which leaves 3.7 fF between them and 1.6 fF to strobe. The rail detector's sense node, as weakly held, gets the same rule.
- Further failures of the comparator's layout (resistor split, wire load of the first routing, routing asymmetry, latch memory, strobe edge, DRC of the kit's generator) are in doc/comparator.md.
