# Crossings

The main corners move every parameter of the kit together. slow_cold is ss at 0 C and 0.5 V with slow passives, and fast_hot is ff at 70 C and 0.65 V with fast ones. A block can still fail where these part, for example a ratioed level shifter at sf or fs with a 0.5 V cell, or a delay set by rhigh when the passives run against the transistors. Before the corners count as closed, we run each block's shortest bench once at the crossings that the specification's ranges allow. These runs are not part of CI.

The crossings configuration gives all five layouts, as the sign-off does, so its benches simulate the extracted blocks. The runs below were made while it gave only the comparator's and the divider's, with the pump, clock generator and drivers as schematics. The figures of the comparator and divider tables and the extracted strobe times come from the extracted comparator and divider. The pump and clock generator tables, and the schematic strobe times, come from schematics only, and the regulation runs under "Sample before the packet" from the extracted comparator and divider with the other blocks' schematics. None comes from the model.

## Pump bench

The pump bench, benches/pump.sp, runs the clock generator, the drivers and the pump together, clocked in every period without skipping. It gives the pump's output current at two output levels, and from them the output resistance and open-circuit voltage that the loop model takes.

- The cell source of the fixtures feeds vin.
- The bench clock (1 kOhm, 10 ns edges) reaches the clock generator through the comparator's gate and pclk driver, built from the same devices as in the comparator (a NAND of 1 um by 0.3 um PMOS and 1 um by 0.5 um NMOS with its held decision at 'pump', then 4 um by 0.3 um PMOS and 1 um by 0.5 um NMOS), with 5 fF for the route to the clock generator.
- vout is held at 1.155 V and then at 1.0 V by a source through 10 Ohm. The source rises over the first 100 ns, so that the operating point is taken with every supply at zero.
- The level steps down at 10.5 us. Each level is measured over the two whole clock periods before the step and before the end at 19.5 us, when the pump has run eight and seven periods at that level.
- The solver settings are those of the regulation bench, from benches/solver.inc, with steps of at most 2 ns.

| Figure | Meaning |
|---|---|
| iout_1155_ua, iout_1000_ua | mean current into the held output at 1.155 V and 1.0 V |
| pin_1155_uw, pin_1000_uw | mean power drawn from the cell's source at each level |
| rout_kohm | output resistance between the two levels, from the mean of vout at each |
| voc_v | open-circuit voltage, extrapolated in a straight line through the two levels |
| drift_1155_pct, drift_1000_pct | change of the mean current from the two periods before each window to the window |
| packet_b_ns | time after the falling clock edge at 9.005 us by which half of that half period's charge (branch B's packet) has reached the held output |

The current into the held output is net of what the drivers' level shifters and output-side inverters draw from vout. The power includes the clock generator, the drivers' input side and the pclk stage.

We tried two other starts. With the output held at 1.155 V from t = 0, the operating point at slow_cold failed with a time step too small, because the level shifters were powered while vin was dark. A rise over the first microsecond, with the cell, gave the same figures as the 100 ns rise.

## Clock generator bench

The clock generator bench, benches/clockgen.sp, runs the same circuit as the pump bench, with vout held at 1.155 V from 100 ns on. It saves the eight phases at the clock generator's outputs and the twelve plates at the drivers' outputs, and benches/clockgen.py judges the period from 4.5 us to 5.5 us.

- A phase's edge is its crossing of half of vin, and a plate's edge its crossing of half of its own supply (vout for the vout boost plates).
- Each plate edge is the plate's first crossing in the same direction after its phase's edge. A main plate that sags through half of vin during a transfer is not counted as an edge.
- The edges of the period are repeated one period before and after it, so that a gap across the period's start is measured.

| Figure | Meaning |
|---|---|
| gap_boost_ns | smallest time between an edge of a main phase and an edge of a boost phase of the same branch, negative where the boost is high as the main phase moves |
| gap_main_ns | smallest time from main_odd or main_even falling to the other rising, negative where both are high |
| gap_boost_plates_ns, gap_main_plates_ns | the same at the plates |

Each figure is the worse of the two branches. The script fails when a phase does not rise and fall once in the period, when a plate does not follow its phase, or when its input file is missing or garbled. tests/test_clockgen_gaps.py checks it on typed-in phases with known gaps.

## Crossing corners

The configuration crossings/tayskip_crossings.toml includes signoff/tayskip.limits.toml, so it has the three main corners as well, and adds nine crossing corners. It lists the same five cells as signoff/tayskip.toml and the benches comparator, divider, pump and clockgen, with the same deck files. It lies outside signoff/, so CI, which runs every signoff/*.toml, never runs it. signoff took it there as it is: `signoff validate` reads it and `signoff sim` runs its benches at its corners. A whole `signoff run` of it was not tried. It is meant for `signoff sim` alone.

| Corner | Process | Temperature, C | vin, V | res | cap | vrail, V |
|---|---|---|---|---|---|---|
| ss_hot | ss | 70 | 0.5 | wcs | bcs | 1.155 |
| ff_hot_low | ff | 70 | 0.5 | bcs | wcs | 1.155 |
| ff_cold | ff | 0 | 0.65 | bcs | wcs | 1.245 |
| sf_cold | sf | 0 | 0.5 | typical | typical | 1.155 |
| sf_hot | sf | 70 | 0.5 | typical | typical | 1.155 |
| fs_cold | fs | 0 | 0.5 | typical | typical | 1.155 |
| fs_hot | fs | 70 | 0.5 | typical | typical | 1.155 |
| ss_passives_fast | ss | 0 | 0.5 | bcs | wcs | 1.155 |
| ff_passives_slow | ff | 70 | 0.65 | wcs | bcs | 1.245 |

The ss and ff corners keep the passives of slow_cold and fast_hot, so that only the temperature or the supply crosses. The last two cross the passives against the transistors. vrail, the rail seen by the comparator and the divider, is 1.155 V at the slow and low-supply corners and 1.245 V at the fast corners with a 0.65 V cell.

## Run

`make crossings` runs the comparator bench without mismatch and the clock generator bench at the main and crossing corners, and the divider and pump benches at the crossing corners, two simulations at a time:

```
signoff sim crossings/tayskip_crossings.toml comparator --corner tt,slow_cold,fast_hot,CROSSINGS --samples 0 -j 2 --out build/crossings/comparator
signoff sim crossings/tayskip_crossings.toml divider --corner CROSSINGS -j 2 --out build/crossings/divider
signoff sim crossings/tayskip_crossings.toml pump --corner CROSSINGS -j 2 --out build/crossings/pump
signoff sim crossings/tayskip_crossings.toml clockgen --corner tt,slow_cold,fast_hot,CROSSINGS -j 2 --out build/crossings/clockgen
```

CROSSINGS stands for the nine corner names. What each printed goes to build/crossings/comparator.txt, divider.txt, pump.txt and clockgen.txt. A run that fails does not stop the others, and the target fails at the end. `make pump` runs the pump bench at the main corners, one after another, with `signoff sim signoff/tayskip.toml pump --corner CORNER`.

`make crossings` also runs the clock generator bench at the main corners and the crossings, into build/crossings/clockgen.txt. Its figures below were made before the crossings configuration listed it, with the same deck and script, by `signoff sim CONFIG clockgen --corner tt,slow_cold,fast_hot,CROSSINGS -j 2`, where CONFIG was a scratch configuration in build/ that included crossings/tayskip_crossings.toml and added the bench.

## Results

The pump's figures come from the clock generator with its 80 um delay resistor, at the main corners from `signoff sim signoff/tayskip.toml pump --corner tt,slow_cold,fast_hot -j 2` and at the crossings from `signoff sim crossings/tayskip_crossings.toml pump --corner CROSSINGS -j 2`. Both ran with the settings of benches/solver.inc at reltol 1e-4 (gear, vntol 10 uV, 2 fF on every node and KLU), before reltol moved to 3e-4. The comparator table comes from `signoff sim crossings/tayskip_crossings.toml comparator --corner tt,slow_cold,fast_hot,CROSSINGS --samples 0 -j 4` and the divider table from `signoff sim crossings/tayskip_crossings.toml divider --corner CROSSINGS -j 3`, both with the extracted comparator (early reset, 34-segment ramp) and divider. Their benches hold no clock generator.

### Pump

Regulation needs the 4 uA load and the rail's own quiescent current. At the crossings the comparator's i_vout_na plus vrail over the divider's r_mohm comes to 0.58 to 1.03 uA, so we hold the pump's current at 1.155 V against 5 uA.

| Corner | iout_1155_ua | iout_1000_ua | pin_1155_uw | pin_1000_uw | rout_kohm | voc_v | drift_1155_pct, drift_1000_pct | packet_b_ns | Margin over 5 uA | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.48 | 12.27 | 25.7 | 29.2 | 86.3 | 2.059 | 0.13, -0.02 | 121 | 110 % | worked, met |
| slow_cold | 7.38 | 9.05 | 17.1 | 20.1 | 92.5 | 1.837 | 0.18, -0.03 | 265 | 48 % | worked, met |
| fast_hot | 15.86 | 17.78 | 45.5 | 48.8 | 81.0 | 2.440 | 0.05, -0.02 | 71 | 217 % | worked, met |
| ss_hot | 7.39 | 9.04 | 17.1 | 20.1 | 94.0 | 1.850 | 0.17, -0.03 | 174 | 48 % | worked, met |
| ff_hot_low | 8.81 | 10.82 | 21.0 | 24.6 | 77.2 | 1.835 | 0.13, -0.03 | 90 | 76 % | worked, met |
| ff_cold | 16.27 | 18.14 | 45.5 | 48.8 | 83.1 | 2.507 | 0.07, -0.02 | 79 | 225 % | worked, met |
| sf_cold | 8.32 | 10.14 | 19.0 | 22.3 | 85.1 | 1.863 | 0.15, -0.02 | 158 | 66 % | worked, met |
| sf_hot | 8.22 | 10.03 | 19.0 | 22.3 | 85.5 | 1.858 | 0.17, -0.02 | 121 | 64 % | worked, met |
| fs_cold | 8.26 | 10.12 | 19.0 | 22.3 | 83.3 | 1.843 | 0.15, -0.02 | 179 | 65 % | worked, met |
| fs_hot | 8.10 | 9.94 | 19.0 | 22.3 | 84.6 | 1.841 | 0.16, -0.02 | 128 | 62 % | worked, met |
| ss_passives_fast | 9.16 | 11.18 | 20.8 | 24.4 | 76.8 | 1.858 | 0.18, -0.02 | 245 | 83 % | worked, met |
| ff_passives_slow | 12.85 | 14.44 | 37.4 | 39.8 | 97.0 | 2.401 | 0.05, -0.02 | 84 | 157 % | worked, met |

The least margin is at slow_cold and ss_hot (48 %), where the slow transistors and the 10 % smaller MIM of cap bcs meet a 0.5 V cell. Every drift is within 0.2 %, so each run had settled. The open-circuit voltage is a straight line through two points of a curved characteristic, so the loop model should use it only between 1.0 and 1.155 V.

With the 200 um resistor, the same two commands gave currents within 0.8 % of these at 1.155 V at every corner. The current at 1.0 V rose by up to 3.4 % (slow_cold, 8.75 to 9.05 uA), because the boost phases now open sooner and each transfer has longer to finish. So rout_kohm fell from 108.7 to 92.5 at slow_cold and voc_v from 1.951 to 1.837 V, and the loop model must take the new pair. The input power rose at the fast corners, as the findings describe.

With the 200 um resistor, in `make pump` each run took 75 s (tt), 75 s (slow_cold) and 80 s (fast_hot) of CPU on one thread, on a machine shared with other simulations. With reltol 1e-4 the same runs took 84 to 92 s. A scratch run of the deck at tt with ngspice's default solver settings apart from gear, vntol and cshunt, and steps of at most 1.5 ns, took 46 s and gave currents within 0.2 % and rout within 0.5 % of the tt row.

### Clock generator

The clock generator bench ran at every corner with the 80 um resistor. The 200 um column comes from a scratch copy of the same circuit with a scratch script for the same four gaps. At slow_cold it gave 93.6, 121.0, 91.6 and 120.2 ns, and at 80 um it agreed with the bench within 0.1 ns at slow_cold and fast_hot.

| Corner | gap_boost_ns | gap_main_ns | gap_boost_plates_ns | gap_main_plates_ns | gap_boost_ns at 200 um |
|---|---|---|---|---|---|
| tt | 22.9 | 29.7 | 21.3 | 29.4 | 49.0 |
| slow_cold | 43.9 | 60.3 | 41.0 | 59.7 | 93.6 |
| fast_hot | 13.1 | 16.2 | 11.1 | 16.0 | 30.0 |
| ss_hot | 30.7 | 40.2 | 30.5 | 39.3 | |
| ff_hot_low | 15.1 | 20.4 | 13.3 | 20.1 | |
| ff_cold | 15.3 | 19.4 | 13.6 | 19.2 | 34.8 |
| sf_cold | 32.8 | 36.7 | 32.1 | 36.8 | |
| sf_hot | 23.7 | 26.4 | 22.2 | 26.1 | |
| fs_cold | 27.2 | 44.2 | 26.2 | 43.6 | |
| fs_hot | 19.7 | 31.2 | 18.0 | 30.5 | |
| ss_passives_fast | 33.3 | 50.4 | 29.6 | 51.0 | |
| ff_passives_slow | 17.5 | 21.4 | 15.5 | 21.2 | |

Every gap is positive, so no boost phase is high while its branch's main phases move and the two main phases are never high together, at the clock generator's outputs and at the plates. The least is 13.1 ns at fast_hot (11.1 ns at the plates), between main_even falling and the y boost, which fell one delay step earlier. Shortening the step shortens every gap with it.

### Packet and strobe

packet_b_ns at 200 um is that of the pump table's last revision, from `make pump` and `make crossings`, and at 80 um that of the table above. The strobe times come from the comparator bench without mismatch at every corner (`signoff sim crossings/tayskip_crossings.toml comparator --corner tt,slow_cold,fast_hot,CROSSINGS --samples 0 -j 4`). The first column is the comparator's schematic with its thirty-segment ramp, before the early reset. The other two are its extracted layout with the early reset, with thirty and with 34 segments. The whole circuit simulates the extracted layout, whose ramp carries about 28 fF of wiring, so its strobe comes 40 to 50 % later than the schematic's.

| Corner | packet_b_ns at 200 um | packet_b_ns at 80 um | t_strobe_ns, schematic, 30 segments | t_strobe_ns, extracted, 30 segments | t_strobe_ns, extracted, 34 segments | Strobe after the packet, ns, 80 um and 34 segments |
|---|---|---|---|---|---|---|
| tt | 215 | 121 | 163 | 227 | 269 | 148 |
| slow_cold | 432 | 265 | 233 | 349 | 408 | 143 |
| fast_hot | 129 | 71 | 107 | 146 | 172 | 101 |
| ss_hot | 286 | 174 | 190 | 280 | 329 | 155 |
| ff_hot_low | 152 | 90 | 110 | 154 | 181 | 91 |
| ff_cold | 148 | 79 | 128 | 172 | 205 | 126 |
| sf_cold | 273 | 158 | 191 | 270 | 319 | 161 |
| sf_hot | 201 | 121 | 158 | 225 | 265 | 144 |
| fs_cold | 303 | 179 | 168 | 242 | 284 | 105 |
| fs_hot | 216 | 128 | 138 | 199 | 234 | 106 |
| ss_passives_fast | 366 | 245 | 157 | 248 | 285 | 40 |
| ff_passives_slow | 167 | 84 | 162 | 216 | 255 | 171 |

### Comparator

The comparator bench ran without mismatch (`--samples 0`), so offset_mv is the systematic offset alone. We judge it against the same figure at the main corners. The offset sigma needs mismatch runs, which were not made at the crossings.

| Corner | offset_mv | resolution_mv | t_strobe_ns | t_decide_ns | latch_misses | i_vout_na | Verdict |
|---|---|---|---|---|---|---|---|
| tt | -1.73 | 0.073 | 269 | 1.48 | 0 | 1116 | reference |
| slow_cold | -2.15 | 0.145 | 408 | 1.90 | 0 | 922 | reference |
| fast_hot | -0.97 | 0.025 | 172 | 1.24 | 0 | 1524 | reference |
| ss_hot | -2.60 | 0.193 | 329 | 2.05 | 0 | 917 | worked, as the main corners |
| ff_hot_low | -1.21 | 0.020 | 181 | 1.38 | 0 | 1286 | worked, as the main corners |
| ff_cold | -1.01 | 0.016 | 205 | 1.11 | 0 | 1466 | worked, as the main corners |
| sf_cold | -1.59 | 0.068 | 319 | 1.71 | 0 | 1008 | worked, as the main corners |
| sf_hot | -1.74 | 0.068 | 265 | 1.86 | 0 | 1066 | worked, as the main corners |
| fs_cold | -1.93 | 0.104 | 284 | 1.39 | 0 | 1056 | worked, as the main corners |
| fs_hot | -2.11 | 0.049 | 234 | 1.49 | 0 | 1100 | worked, as the main corners |
| ss_passives_fast | -2.17 | 0.056 | 285 | 1.90 | 0 | 961 | worked, as the main corners |
| ff_passives_slow | -0.98 | 0.028 | 255 | 1.24 | 0 | 1606 | worked, as the main corners |

Every decision of every search resolved and the latch never disagreed with the StrongARM. The systematic offset of the extracted comparator is -2.6 to -1.0 mV at the crossings against -2.1 to -1.0 mV at the main corners. The comparator's schematic had given 0.01 to 0.02 mV in an earlier run of this table, so the offset comes from the layout, as in the comparator's own notes. The offset sigma limit of 4 mV leaves room for it, and the loop model takes the mean offset at each corner.

### Divider

| Corner | r_mohm | ratio | kickback_mv | residual_mv | Verdict |
|---|---|---|---|---|---|
| ss_hot | 18.09 | 0.5024 | 15.7 | -0.05 | met |
| ff_hot_low | 10.83 | 0.5008 | 17.1 | -0.17 | met |
| ff_cold | 12.75 | 0.5016 | 17.2 | -0.12 | met |
| sf_cold | 17.01 | 0.5024 | 13.4 | -0.05 | met |
| sf_hot | 14.47 | 0.5022 | 15.7 | -0.13 | met |
| fs_cold | 17.01 | 0.5023 | 14.8 | 0.03 | met |
| fs_hot | 14.46 | 0.5018 | 17.2 | -0.09 | met |
| ss_passives_fast | 12.77 | 0.5024 | 10.8 | 0.05 | met |
| ff_passives_slow | 17.97 | 0.4992 | 22.4 | -0.14 | met |

The resistance stays above the specification's 10 MOhm at every crossing. The least is 10.83 MOhm at ff_hot_low, which has the passives and temperature of fast_hot. The residual of the comparator's kick at the next strobe stays within 0.2 mV at every crossing, with the early reset. The bench printed further figures of its own (strobe_time, vdiv_at_strobe, vdiv_mean, drift_mv), which are in build/crossings/divider.txt and not judged here.

## Findings

No block stopped working or missed its row at a crossing. The clock generator's delay resistor was shortened from 200 um to 80 um so that branch B's packet lands sooner, as described under "Sample before the packet". The drivers are as they were.

- Level shifters. The drivers' ratioed level shifters were the likely trouble at sf and fs with a 0.5 V cell. Scratch copies of the pump deck at sf_cold, fs_cold and slow_cold, which also saved the drivers' nodes over the first 10.5 us, showed each shifter's output crossing half of vout 2.5 to 5.3 ns after its input crossed half of vin, with the vout boost plates swinging from ground to within 2 mV of vout. A further copy at sf_cold with vout held at 1.245 V, the top of the band, gave 2.3 to 2.6 ns.
- Main plates with slow PMOS at 0 C. In the same copies the even main plate sagged to 0.175 V at fs_cold and 0.228 V at slow_cold, each for about 11 ns below half of vin, when the y boost opened the transfer. The main drivers' PMOS at 0 C cannot source the transfer's peak current. The pump current at fs_cold is still within 1 % of sf_cold's (8.24 against 8.32 uA) and slow_cold keeps a margin of 47 %, so the drivers stay as they are. With the 80 um resistor the clock generator bench's waveforms show the same sag, to 0.238 V at slow_cold and 0.185 V at fs_cold.
- Sample before the packet. The architecture has the comparator sample after branch B's packet from the falling edge has landed, and latch before the next rising edge. With the 200 um resistor the strobe of the comparator's schematic came before half of B's packet at every corner, by 21 ns at fast_hot, 51 ns at tt and 199 ns at slow_cold. The cause was the clock generator's sequence of three delay steps, of 94 to 122 ns each at slow_cold against 30 to 37 ns at fast_hot. We shortened the delay resistor to 80 um (260 kOhm at tt). Half of B's packet now lands 71 ns (fast_hot) to 265 ns (slow_cold) after the falling edge. The gaps between the phases stay positive at every corner, 13.1 ns at the least.
- The clock generator cannot move the packet much further. At 0.5 V and 0 C with ss transistors the gates set most of each step, while the strobe is an rhigh ramp that follows the passives. A scratch copy with a 10 um resistor and 10 fF, nearly no RC, still put half of B's packet at 147 ns at slow_cold and 154 ns at ss_passives_fast, and cut the gaps at fast_hot to 1.9 ns.
- Strobe of the extracted comparator. The comparison above was first made against the schematic's strobe, which left the strobe early at slow_cold, fs_cold and ss_passives_fast. The extracted comparator, which every whole-circuit run uses, fires 40 to 50 % later, and with thirty segments it followed half of B's packet at every corner but ss_passives_fast, where it came 3 ns late. ss_passives_fast pairs slow transistors, which set the packet, with fast passives, which set the ramp. The ramp now has 34 segments of 25 um. The strobe then follows half of B's packet by 40 ns at ss_passives_fast and by 91 ns or more at every other corner, and it fires 92 ns before the next rising edge at slow_cold, the latest. A strobe timed from branch B's x boost would follow the transistors as the packet does, but it needs a new port between the clock generator and the comparator, and it was not built.
- Ripple and efficiency with the 80 um resistor. Three regulation runs (`signoff sim signoff/tayskip.toml regulation --corner CORNER --at vdd=VIN --at iload=4u -j 1`, extracted comparator and divider) gave the figures below. The "before" figures at slow_cold and tt are from the last whole sign-off run, and the one at fast_hot from a run of the same command with the 200 um resistor.

| Corner, vin | vout_mean_v | ripple_mv | efficiency_pct | oxide_v | well_forward_v | Before: ripple_mv, efficiency_pct |
|---|---|---|---|---|---|---|
| slow_cold, 0.65 V | 1.2101 | 104.27 | 35.67 | 1.278 | -0.345 | 115.7, not judged there |
| tt, 0.55 V | 1.1985 | 77.66 | 39.10 | 1.255 | -0.217 | not listed alone, 38.9 |
| fast_hot, 0.55 V | 1.1914 | 55.45 | 33.90 | 1.246 | -0.123 | 78.95, 34.86 |

  The ripple row, at most 120 mV and thinnest at slow_cold with a 0.65 V cell and 4 uA, gained 11.4 mV of margin there. The efficiency row holds, but fell by 1.0 point at fast_hot, as the next item explains.
- Input power at the fast corners. With the 80 um resistor the pump bench's input power rose by 0.6 to 1.3 % at 1.155 V and 2.5 to 3.5 % at 1.0 V at the three corners with ff transistors and a 0.65 V cell, for the same output current. At tt and at the other corners it moved with the output current. In scratch copies of the pump circuit at fast_hot with the vin supply split by block, the extra current (0.94 uA of 67.6 uA) is drawn by the main drivers, and it grows as the step shortens (51.10 uA at 200 um, 51.87 uA at 100 um, 52.04 uA at 80 um, 52.23 uA at 60 um). Further copies that shortened one kind of step at a time put all of it on the step from one main phase falling to the other rising. Shortening only the clock delay or only the step from a main phase to its boost cost nothing. We did not find which pump node draws the charge. A longer main-to-main step would cost the packet the same time at slow_cold, so we keep it. In the fast_hot regulation run the input power rose 2.8 %, more than the 1.1 % of the clocked pump, and that run held 23 skip bursts against 16. We have not separated the two causes.
- Stronger delay inverters. Scratch copies at 80 um with the delay's second inverter twice as wide, and with both inverters twice as wide, lengthened the step at slow_cold by 3 and 5 ns and put half of B's packet 7 and 11 ns later. Each wider inverter loads the stage before it, the ramp or the first inverter. The inverters stay as they were.
- A shorter resistor. At 60 um, and at 100 um with 30 fF, half of B's packet landed at 238 and 237 ns at slow_cold (scratch copies), 28 ns sooner than at 80 um, but the smallest gap at fast_hot fell to 10.4 ns, and 8.4 ns at the plates. That would still leave the strobe 5 ns early at slow_cold, so it does not change the comparator's part, and we kept the wider gaps.
- A sag counted as an edge. The first scratch script for the gaps took every crossing of a plate as an edge. A main plate that sagged through half of vin for 10 ns during a transfer then showed up as a main phase moving with its boost high, a gap of -19 ns that was not there. The bench's script takes each plate edge as the first crossing after its phase's edge.
- Divider ratio with ff transistors. The divider's ratio falls at the ff corners, the most at ff_passives_slow (0.4990 against 0.5022 to 0.5024 at the ss and sf corners), which raises the threshold by about 8 mV. The ratio comes from the operating point with the real comparator on vdiv, and the pattern points to leakage at vdiv through the comparator's input more than to the string. We did not separate the two. The loop model should take the ratio at each corner.
- Divider kickback. The kickback figure is largest at ff_passives_slow, 23.1 mV peak to peak, which the pending item divider_kickback covers.

## Not run

- The pump and clock generator benches with the kit's isolbox on the pump's deep n-wells. Their tables above come from the pump with the junctions as capacitors, before the isolbox returned.
- The regulation bench at the other conditions and corners, and the start-up bench, after the resistor changed.
- The clock generator bench with mismatch.
- The comparator's mismatch run at the crossings, so its offset sigma there is not known.
- The whole-circuit benches (regulation and startup) at the crossings.
- Any gate-oxide figure at the crossings. The pump bench reads no device voltages, and the regulation bench was not run there.
- A whole `signoff run` of crossings/tayskip_crossings.toml.
