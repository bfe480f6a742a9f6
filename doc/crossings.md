# Crossings

The main corners move every parameter of the kit together. slow_cold is ss at 0 C and 0.5 V with slow passives, and fast_hot is ff at 70 C and 0.65 V with fast ones. A block can still fail where these part, for example a ratioed level shifter at sf or fs with a 0.5 V cell, or a delay set by rhigh when the passives run against the transistors. Before the corners count as closed, we run each block's shortest bench once at the crossings that the specification's ranges allow. These runs are not part of CI.

Every figure in this note comes from the schematic netlists, simulated in ngspice with the kit's models. None comes from the model or from an extracted layout.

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

## Crossing corners

The configuration crossings/tayskip_crossings.toml includes signoff/tayskip.limits.toml, so it has the three main corners as well, and adds nine crossing corners. It lists the same five cells as signoff/tayskip.toml and the benches comparator, divider and pump, with the same deck files. It lies outside signoff/, so CI, which runs every signoff/*.toml, never runs it. signoff took it there as it is: `signoff validate` reads it and `signoff sim` runs its benches at its corners. A whole `signoff run` of it was not tried. It is meant for `signoff sim` alone.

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

`make crossings` runs the comparator bench without mismatch at the main and crossing corners, and the divider and pump benches at the crossing corners, two simulations at a time:

```
signoff sim crossings/tayskip_crossings.toml comparator --corner tt,slow_cold,fast_hot,CROSSINGS --samples 0 -j 2 --out build/crossings/comparator
signoff sim crossings/tayskip_crossings.toml divider --corner CROSSINGS -j 2 --out build/crossings/divider
signoff sim crossings/tayskip_crossings.toml pump --corner CROSSINGS -j 2 --out build/crossings/pump
```

CROSSINGS stands for the nine corner names. What each printed goes to build/crossings/comparator.txt, divider.txt and pump.txt. A run that fails does not stop the others, and the target fails at the end. `make pump` runs the pump bench at the main corners, one after another, with `signoff sim signoff/tayskip.toml pump --corner CORNER`.

## Results

The pump's figures at the main corners come from `make pump`, and all others from `make crossings`. The comparator and the divider were being changed while we worked, and their tables give the netlists of the last `make crossings`. benches/solver.inc changed between the two runs. `make pump` ran with gear, trtol 1, vntol 10 uV, 2 fF on every node and KLU, and `make crossings` with gear, reltol 1e-4, vntol 10 uV and 2 fF. The three main corners, run once with each, agreed within 0.2 % on every pump figure.

### Pump

Regulation needs the 4 uA load and the rail's own quiescent current. At the crossings the comparator's i_vout_na plus vrail over the divider's r_mohm comes to 0.58 to 1.03 uA, so we hold the pump's current at 1.155 V against 5 uA.

| Corner | iout_1155_ua | iout_1000_ua | pin_1155_uw | pin_1000_uw | rout_kohm | voc_v | drift_1155_pct, drift_1000_pct | packet_b_ns | Margin over 5 uA | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.47 | 12.27 | 25.7 | 29.2 | 86.2 | 2.057 | 0.12, -0.02 | 215 | 109 % | worked, met |
| slow_cold | 7.33 | 8.75 | 17.0 | 19.5 | 108.7 | 1.951 | 0.29, -0.07 | 432 | 47 % | worked, met |
| fast_hot | 15.85 | 17.77 | 45.0 | 47.4 | 80.6 | 2.432 | 0.05, -0.02 | 129 | 217 % | worked, met |
| ss_hot | 7.37 | 9.02 | 17.1 | 20.1 | 93.7 | 1.846 | 0.20, -0.02 | 286 | 47 % | worked, met |
| ff_hot_low | 8.79 | 10.81 | 21.0 | 24.6 | 76.6 | 1.828 | 0.13, -0.02 | 152 | 76 % | worked, met |
| ff_cold | 16.27 | 18.13 | 45.2 | 47.6 | 83.3 | 2.511 | 0.07, -0.02 | 148 | 225 % | worked, met |
| sf_cold | 8.32 | 10.13 | 19.0 | 22.3 | 85.3 | 1.864 | 0.19, -0.03 | 273 | 66 % | worked, met |
| sf_hot | 8.19 | 10.02 | 19.0 | 22.3 | 84.8 | 1.849 | 0.20, -0.02 | 201 | 64 % | worked, met |
| fs_cold | 8.24 | 10.12 | 19.0 | 22.3 | 82.8 | 1.838 | 0.19, -0.02 | 303 | 65 % | worked, met |
| fs_hot | 8.08 | 9.93 | 19.0 | 22.2 | 83.9 | 1.833 | 0.17, -0.02 | 216 | 62 % | worked, met |
| ss_passives_fast | 9.15 | 11.09 | 20.8 | 24.3 | 80.0 | 1.887 | 0.26, -0.05 | 366 | 83 % | worked, met |
| ff_passives_slow | 12.82 | 14.43 | 36.9 | 38.4 | 96.2 | 2.389 | 0.05, -0.02 | 167 | 156 % | worked, met |

The least margin is at slow_cold and ss_hot (47 %), where the slow transistors and the 10 % smaller MIM of cap bcs meet a 0.5 V cell. Every drift is within 0.3 %, so each run had settled. The open-circuit voltage is a straight line through two points of a curved characteristic, so the loop model should use it only between 1.0 and 1.155 V.

In `make pump` each run took 75 s (tt), 75 s (slow_cold) and 80 s (fast_hot) of CPU on one thread, on a machine shared with other simulations. With reltol 1e-4 the same runs took 84 to 92 s. A scratch run of the deck at tt with ngspice's default solver settings apart from gear, vntol and cshunt, and steps of at most 1.5 ns, took 46 s and gave currents within 0.2 % and rout within 0.5 % of the tt row.

### Comparator

The comparator bench ran without mismatch (`--samples 0`), so offset_mv is the systematic offset alone. We judge it against the same figure at the main corners. The offset sigma needs mismatch runs, which were not made at the crossings.

| Corner | offset_mv | resolution_mv | t_strobe_ns | t_decide_ns | latch_misses | i_vout_na | Verdict |
|---|---|---|---|---|---|---|---|
| tt | 0.019 | 0.081 | 164 | 1.02 | 0 | 641 | reference |
| slow_cold | 0.011 | 0.072 | 233 | 1.37 | 0 | 484 | reference |
| fast_hot | 0.021 | 0.087 | 108 | 0.86 | 0 | 924 | reference |
| ss_hot | 0.018 | 0.082 | 190 | 1.48 | 0 | 512 | worked, as the main corners |
| ff_hot_low | 0.021 | 0.087 | 110 | 0.98 | 0 | 756 | worked, as the main corners |
| ff_cold | 0.018 | 0.082 | 128 | 0.76 | 0 | 909 | worked, as the main corners |
| sf_cold | 0.016 | 0.078 | 191 | 1.22 | 0 | 556 | worked, as the main corners |
| sf_hot | 0.021 | 0.085 | 159 | 1.32 | 0 | 591 | worked, as the main corners |
| fs_cold | 0.017 | 0.078 | 168 | 0.97 | 0 | 611 | worked, as the main corners |
| fs_hot | 0.022 | 0.086 | 139 | 1.06 | 0 | 640 | worked, as the main corners |
| ss_passives_fast | 0.018 | 0.081 | 158 | 1.36 | 0 | 505 | worked, as the main corners |
| ff_passives_slow | 0.020 | 0.084 | 163 | 0.86 | 0 | 959 | worked, as the main corners |

Every decision of every search resolved and the latch never disagreed with the StrongARM. The systematic offset is 0.016 to 0.022 mV at the crossings against 0.011 to 0.021 mV at the main corners, below the bench's resolution of 0.07 to 0.09 mV everywhere.

### Divider

| Corner | r_mohm | ratio | kickback_mv | Verdict |
|---|---|---|---|---|
| ss_hot | 18.09 | 0.5024 | 16.0 | met |
| ff_hot_low | 10.83 | 0.5007 | 17.3 | met |
| ff_cold | 12.74 | 0.5014 | 17.5 | met |
| sf_cold | 17.01 | 0.5023 | 13.8 | met |
| sf_hot | 14.47 | 0.5022 | 15.8 | met |
| fs_cold | 17.01 | 0.5022 | 15.3 | met |
| fs_hot | 14.46 | 0.5017 | 17.6 | met |
| ss_passives_fast | 12.77 | 0.5024 | 11.1 | met |
| ff_passives_slow | 17.96 | 0.4990 | 23.1 | met |

The resistance stays above the specification's 10 MOhm at every crossing. The least is 10.83 MOhm at ff_hot_low, which has the passives and temperature of fast_hot. The bench printed further figures of its own (strobe_time, vdiv_at_strobe, vdiv_mean, residual_mv, drift_mv), which are in build/crossings/divider.txt and not judged here.

## Findings

No block stopped working or missed its row at a crossing. The clock generator and the drivers needed no change, and ip/tsk_clockgen.sp and ip/tsk_drivers.sp are as they were.

- Level shifters. The drivers' ratioed level shifters were the likely trouble at sf and fs with a 0.5 V cell. Scratch copies of the pump deck at sf_cold, fs_cold and slow_cold, which also saved the drivers' nodes over the first 10.5 us, showed each shifter's output crossing half of vout 2.5 to 5.3 ns after its input crossed half of vin, with the vout boost plates swinging from ground to within 2 mV of vout. A further copy at sf_cold with vout held at 1.245 V, the top of the band, gave 2.3 to 2.6 ns.
- Main plates with slow PMOS at 0 C. In the same copies the even main plate sagged to 0.175 V at fs_cold and 0.228 V at slow_cold, each for about 11 ns below half of vin, when the y boost opened the transfer. The main drivers' PMOS at 0 C cannot source the transfer's peak current. The pump current at fs_cold is still within 1 % of sf_cold's (8.24 against 8.32 uA) and slow_cold keeps a margin of 47 %, so the drivers stay as they are.
- Sample before the packet. The architecture has the comparator sample after branch B's packet from the falling edge has landed, and latch before the next rising edge. At every corner of the tables above the strobe (t_strobe_ns) comes before half of B's packet (packet_b_ns), by 21 ns at fast_hot, 51 ns at tt and 199 ns at slow_cold. At slow_cold and ss_passives_fast half of B's packet lands only 432 and 366 ns after the falling edge, which leaves too little of the 500 ns half period for a late sample there. The cause is the clock generator's sequence of three delay steps. In the scratch copies each step took 94 to 122 ns at slow_cold against 30 to 37 ns at fast_hot. ss_passives_fast, whose rhigh is the lowest of the cold corners, still puts half of the packet at 366 ns against 273 ns at sf_cold, so the transistors at 0.5 V set much of each step. No row of the block benches misses because of it. The whole-circuit ripple row judges its effect and was not rerun here. We propose to shorten the clock generator's delay and to set the strobe after packet_b_ns at every corner, both together, with the whole-circuit ripple rerun. A scratch copy with the delay resistor at 100 um (about 295 kOhm) put half of B's packet at 292 ns at slow_cold and 80 ns at fast_hot, with the pump current within 0.7 % of the figures above. Its non-overlap at fast_hot was not checked, and the change is not made.
- Divider ratio with ff transistors. The divider's ratio falls at the ff corners, the most at ff_passives_slow (0.4990 against 0.5022 to 0.5024 at the ss and sf corners), which raises the threshold by about 8 mV. The ratio comes from the operating point with the real comparator on vdiv, and the pattern points to leakage at vdiv through the comparator's input more than to the string. We did not separate the two. The loop model should take the ratio at each corner.
- Divider kickback. The kickback figure is largest at ff_passives_slow, 23.1 mV peak to peak, which the pending item divider_kickback covers.

## Not run

- The comparator's mismatch run at the crossings, so its offset sigma there is not known.
- The whole-circuit benches (regulation and startup) at the crossings.
- Any gate-oxide figure at the crossings. The pump bench reads no device voltages, and the regulation bench was not run there.
- A whole `signoff run` of crossings/tayskip_crossings.toml.
