# Layout

The comparator and the divider are drawn in Magic, each by one script in layout/ that places the kit's own device generators and wires them on straight tracks. The pump, the clock generator and the drivers are not drawn yet. `make layout` builds build/layout/CELL.gds. layout/finish_gds.py then adds the nSD and EXTBlock layers that Magic leaves out of rhigh, which the kit's DRC and LVS need. Both scripts read the device sizes from the block's schematic, so a size changed in ip/ reaches the layout at the next build.

| Cell | Size, um | Area, um2 | Picture |
|---|---|---|---|
| tsk_divider | 125 by 173 | 21,744 | doc/layout_tsk_divider.png |
| tsk_comparator | 84.6 by 197.9 | 16,736 | doc/layout_tsk_comparator.png |

The areas are the figures CELL.area_um2 of `signoff run signoff/tsk_divider.toml` and `signoff run signoff/tsk_comparator.toml`. The pictures are generated from the built GDS by `make layout-png` (layout/render.py).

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

## Sign-off

Each drawn block has a configuration of kind analog in signoff/, which runs the kit's KLayout DRC, netgen LVS and one row on the extracted block at tt, slow_cold and fast_hot. signoff/tayskip.toml gives both layouts, so every whole-circuit run simulates their extracted netlists.

| Configuration | Row | Limit |
|---|---|---|
| signoff/tsk_divider.toml | divider_resistance, resistance from vout to vss | at least 10 MOhm |
| signoff/tsk_comparator.toml | decision_time, strobe to latched decision with 10 mV at vdiv | at most 100 ns |

The planted layout fault tests/faults/divider_trim_links_swapped.patch swaps the two links from the main row to the trim segment, which moves the tap by 21 trim units and the threshold by about 60 mV. LVS catches it, because the merged resistance from vout to vdiv falls by 5 %. A tap moved by up to four trim units changes that resistance by less than the 1 % that LVS allows, and only the whole-circuit mean would show it.

## Design failures

- Coupled level-shifter outputs. high and high_bar are held only by weak PMOS loads between clock edges. In the first routing they ran on neighbouring tracks and coupled 13.7 fF, and at each falling clock edge the falling output kicked the other 0.11 V below ground. The whole-circuit run at tt, 0.5 V and 4 uA then gave 1.357 V of gate oxide stress on the strobe gate that high_bar drives. With the two apart, high_bar still shared a trunk slot's neighbour with strobe (7.0 fF), the strobe's rise kicked it 80 mV above vout, and the runs at 0.65 V gave 1.34 to 1.38 V on the level shifter's pull-down. The router now keeps high and high_bar off any track or trunk slot beside each other and beside strobe, strobe_bar, late, late_bar, above and below, which leaves 3.7 fF between them and 1.6 fF to strobe. The rail detector's sense node, as weakly held, gets the same rule.
- Further failures of the comparator's layout (resistor split, wire load of the first routing, routing asymmetry, latch memory, strobe edge, DRC of the kit's generator) are in doc/comparator.md.
