# Layout

The comparator, the divider and the pump are drawn in Magic, each by one script in layout/ that places the kit's own device generators and wires them on straight tracks. The clock generator and the drivers are not drawn yet. `make layout` builds build/layout/CELL.gds. layout/finish_gds.py then adds the nSD and EXTBlock layers that Magic leaves out of rhigh, which the kit's DRC and LVS need, and layout/isolbox.py gives each of the pump's deep n-well rings the recognition layer and text of the kit's isolbox. Each script reads the device sizes from the block's schematic, so a size changed in ip/ reaches the layout at the next build.

| Cell | Size, um | Area, um2 | Picture |
|---|---|---|---|
| tsk_divider | 125 by 173 | 21,744 | doc/layout_tsk_divider.png |
| tsk_comparator | 84.6 by 197.9 | 16,736 | doc/layout_tsk_comparator.png |
| tsk_pump | 463.9 by 583.2 | 270,571 | doc/layout_tsk_pump.png |

The areas are the figures CELL.area_um2 of `signoff run signoff/tsk_divider.toml`, `signoff run signoff/tsk_comparator.toml` and `signoff run -j 2 signoff/tsk_pump.toml`. The pictures are generated from the built GDS by `make layout-png` (layout/render.py).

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
- The same row on the schematic, without the removed loads, gave 8.31 uA at tt and 7.41 uA at slow_cold (`signoff sim signoff/tsk_pump.toml pump_current --corner tt,slow_cold --at vdd=0.5 --schematic`, run one corner at a time). The extracted pump delivers 2.6 % and 2.8 % less. No whole-circuit bench has run on the extracted pump yet.

### Design failures

- Isolated p-well. Magic's deep n-well generator overlaps its ring with the deep n-well by 0.365 um, but around transistors in the p-well the kit's rules want 0.62 um (nmosi.d), and the devices' active area 1.24 um inside the deep n-well (nmosi.b). The ring is widened inward to 0.7 um, and the deep n-well grew from 12 um by 14 um to 12.6 um by 13.4 um to keep the devices clear.
- Buried layer beside the deep n-well. With the deep n-well selectors' n-well joined to the ring, the kit's DRC derived a buried layer under the joined shape too close to the deep n-well (NBL.b), and the two guard rings' active areas were 0.15 um apart (Act.b). Their n-well now stands 0.62 um clear of the ring, joined to it by Metal1.
- Wells as wires. The guard rings of the p-well and of the deep n-well met only through the wells, and LVS counts a terminal fed only through a well as open. Every ring now has Metal1 to its neighbours.
- Output capacitor's tabs. The first vout strap reached 0.5 um into the columns' ends, 0.4 um from the MIM (MIM.e) and with notches under 1.64 um beside the generator's tabs (TM1.b). Links drawn at each plate's left edge then missed the tabs, which sit at the column's centre, and left all 14 columns open in LVS. The strap now keeps 1.64 um from the plates, and each centre tab is led down to it.
- Isolbox size. The layout first read the schematic's isolbox size as the deep n-well's, so once the schematic gave the outer size, each build grew the well by its ring. The script now takes the deep n-well as the outer size less the ring.

## Sign-off

Each drawn block has a configuration of kind analog in signoff/, which runs the kit's KLayout DRC, netgen LVS and one row on the extracted block at tt, slow_cold and fast_hot. signoff/tayskip.toml gives both layouts, so every whole-circuit run simulates their extracted netlists. It does not give the pump's yet, so the whole-circuit runs still simulate the pump's schematic.

| Configuration | Row | Limit |
|---|---|---|
| signoff/tsk_divider.toml | divider_resistance, resistance from vout to vss | at least 10 MOhm |
| signoff/tsk_comparator.toml | decision_time, strobe to latched decision with 10 mV at vdiv | at most 100 ns |
| signoff/tsk_pump.toml | pump_current, mean current into vout held at 1.155 V, vin 0.5 V | at least 6 uA |

The planted layout fault tests/faults/divider_trim_links_swapped.patch swaps the two links from the main row to the trim segment, which moves the tap by 21 trim units and the threshold by about 60 mV. LVS catches it, because the merged resistance from vout to vdiv falls by 5 %. A tap moved by up to four trim units changes that resistance by less than the 1 % that LVS allows, and only the whole-circuit mean would show it.

## Design failures

- Coupled level-shifter outputs. high and high_bar are held only by weak PMOS loads between clock edges. In the first routing they ran on neighbouring tracks and coupled 13.7 fF, and at each falling clock edge the falling output kicked the other 0.11 V below ground. The whole-circuit run at tt, 0.5 V and 4 uA then gave 1.357 V of gate oxide stress on the strobe gate that high_bar drives. With the two apart, high_bar still shared a trunk slot's neighbour with strobe (7.0 fF), the strobe's rise kicked it 80 mV above vout, and the runs at 0.65 V gave 1.34 to 1.38 V on the level shifter's pull-down. The router now keeps high and high_bar off any track or trunk slot beside each other and beside strobe, strobe_bar, late, late_bar, above and below, which leaves 3.7 fF between them and 1.6 fF to strobe. The rail detector's sense node, as weakly held, gets the same rule.
- Further failures of the comparator's layout (resistor split, wire load of the first routing, routing asymmetry, latch memory, strobe edge, DRC of the kit's generator) are in doc/comparator.md.
