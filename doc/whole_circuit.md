# Whole circuit

The whole-circuit benches run the netlisted top level, tayskip, with every block on transistors. Both are plain ngspice decks in benches/ that share the fixtures in benches/fixtures.inc and the solver settings in benches/solver.inc.

## Benches

| Bench | Start | Length | Figures |
|---|---|---|---|
| regulation | operating point with every supply and the load at zero, vout held at 1.19 V through 1 kOhm from 10 ns to 40 us with the clock at rest, first rising clock edge at 40.5 us | 80 us, saved from 40 us on a 5 ns grid | vout_mean_v, ripple_mv, pin_uw and efficiency_pct over whole skip bursts from 50 us, start_peak_v (highest vout from 40 to 50 us), oxide_v and well_forward_v from 50 us |
| startup | vout and the latch's 'above' at start_rail (0 V unless forced), 'below' at 0 V | until 20 us after vout first reaches 1.155 V, or 205 us | t_reg_us, the first time vout reaches 1.155 V, vout_max_v, and vout_mean_v and ripple_mv from 10 us after the crossing |

The regulation deck runs through `python3 model/bench.py regulation`, which runs it once for each distinct header and cells and then benches/regulation.py and benches/oxide.py on its files. The loop model's agreement asks for the same point at each main corner and finds that run (doc/model.md).

The fixtures are the cell behind 20 Ohm with 470 pF at vin, the clock through 1 kOhm with 10 ns edges, vref through 100 kOhm and a current sink on vout. The cell and the load both rise over the first microsecond.

benches/regulation.py finds the skip bursts from the rising edges of pclk that follow at least one skipped period, and averages over the time from the first burst start to the last. benches/oxide.py reads every MOS device of the simulated netlist and the saved node voltages, and prints the largest |Vgs|, |Vgd| or |Vgb| over the window. With --junctions it also prints the largest forward bias of a pump p-well (node well of a switch) or of the substrate against the switch's deep n-well (node isolation). The regulation deck writes every node on a 5 ns grid (interp), so both figures read interpolated voltages and can miss a spike much shorter than 5 ns. benches/startup.py finds the crossing and reuses the burst averages. A run that never reaches 1.155 V reports its own length as t_reg_us, which must lie past the 200 us limit, and its highest vout. Each script has pytest tests in tests/.

## Solver settings

Both decks use gear, reltol 3e-4, vntol 10 uV, 2 fF on every node (cshunt), steps of at most 2 ns and the KLU solver. Everything else is ngspice's default. The runs in the first table are scratch copies of the regulation deck on the schematic, at the corners named, with the settings changed as shown.

| Settings | Result |
|---|---|
| reltol 1e-4, otherwise the kept ones | 6 of 6 runs of 30 us ran (tt, slow_cold, fast_hot, 0.5 and 0.65 V, 0 and 4 uA), at 5 to 6 s of one thread a simulated microsecond with the machine shared by twelve runs |
| reltol 1e-3 | 3 s a microsecond alone, but 13 of 15 runs of 60 us stopped with a time step too small within 30 us, 1 of 4 runs of 14 us with the comparator's wire loads |
| reltol 1e-3 and trtol 1 | 3 of 6 runs of 30 us stopped |
| steps of 3, 5 or 10 ns, or none (reltol 1e-3) | stopped at a clock edge within 4 us |
| without vntol, or without cshunt (reltol 1e-3) | stopped at 3.2 and 4.2 us |
| trap | ran 16 us, but the mean from 6 to 16 us was 1.128 V against 1.219 V with gear |
| Sparse in place of KLU | 25 % more time |
| the earlier settings, trtol 1, abstol 100 pA and rshunt added | 8.2 s a microsecond alone, 1.219 V |

The runs that moved reltol from 1e-4 to 3e-4 used the extracted comparator and divider:

| Run | reltol 1e-4 | reltol 3e-4 |
|---|---|---|
| regulation deck cut to 25 us, tt, 0.5 V, 4 uA, alone on the machine | 183 s, 30,388 time points, 96,490 iterations | 126 s, 23,114 time points, 73,913 iterations |
| all 15 regulation points (`signoff sim signoff/tayskip.toml regulation -j 3`) | clean-clone sign-off of commit 888f975 | 15 of 15 ran; against 1e-4 the mean moved by at most 2.6 mV, the ripple by at most 2.9 mV, the efficiency by at most 0.64 points and the oxide figure by at most 18 mV, every row still met |
| three start-up points (slow_cold and fast_hot at 0.5 V, tt at 0.42 V) | as above, 1269 s for the run at 0.42 V with eight runs sharing the machine | 3 of 3 ran, with the same t_reg_us to 0.1 us and the same highest vout at 0.42 V (1.13 V); 911 s for the run at 0.42 V with three to six sharing it |

The clean-clone sign-off of commit 6792f01, which adds the comparator's early reset, its 34-segment ramp and the clock generator's 80 um delay, then ran all 19 whole-circuit points at reltol 3e-4, and every row with a bench was met (README, section Results).

The same 25 us deck with steps of at most 4 ns in place of 2 ns took 167 s at reltol 1e-4, which was not worth the longer steps.

ngspice names the node vin when such a run stops. The stops come within 20 ns of a rising clock edge, as the level shifters flip, or as the strobe fires, where the solver had been taking 2 ns steps up to the event. The earlier settings had been added one by one for runs that stopped after ngspice's transient fallback had left the latches metastable (see below). With the operating point taken at zero supply, trtol 1, abstol 100 pA and rshunt are no longer needed, and with KLU a run takes a little more than half the time it did.

Where the time goes: with the earlier settings a clock period took about 1340 time points. About 410 of them were steps at the 2 ns limit in the quiet parts of the period. The rest came in bursts at the events: about 210 in the 25 ns after clk rises (level shifters, strobe reset and the gated clock), 150 after clk falls, and 140 at the strobe and the pump phases that follow it. Of the analysis time, 88 % went into evaluating the devices (the matrix load) and 7 % into factoring. The divider's 56 rhigh cost 8 % of a run (a scratch run with ideal resistors in their place).

## Design failures

- Unsettled divider tap. The regulation bench first released vout at 2 us with the clock running from 0.5 us. The precharge lifts vout in a few hundred nanoseconds while the comparator is still unpowered, and its input pair, in triode with the tail and drains at ground, loads the tap. vdiv then comes up about 5 % low (ratio 0.476 against 0.502 at 2.5 us, tt) and settles with the tap's time constant of about 16 us. In the clean-clone sign-off of commit ca0dcf7 the ratio at the strobe was still 0.484 at 9 us and 0.5016 at 59 us (tt, vin 0.55 V, 4 uA), so the threshold fell by about 30 mV across the window. The mean over the window read 1.203 V and the ripple 76 mV, where a scratch run of the same point from a settled tap gave 1.183 V and 43 mV. The ripple had included the drift of vout across the window. The bench now holds vout at 1.19 V for 40 us with the clock at rest, so most of the tap's error has gone before the first clock edge, and reads its figures from 50 us. In a scratch run at tt the tap's ratio was 0.54 % low at 40 us and 0.13 % at 60 us, about 6 mV and 1.5 mV of threshold, so the window from 50 us still holds a few millivolts of it, more at slow_cold, whose rhigh is slower. The rest costs about 2 s of one thread a microsecond, against about 6 s in regulation. Rests of 70 us and 50 us made the sign-off 41 and 37 minutes long. The loop model found the flaw: its mean at that point was 17 mV below the old figure.
- Stress at a clock restart. The gate oxide is read from 9.5 us after the first clock edge. With it read from the first edge, a clock resting 70 us put 1.326 V on the gate to source of branch B's second input clamp (xclamp_in) at the first falling edge, at slow_cold and vin 0.65 V, with and without load, against 1.272 V from 80 us on. The clamp's gate is then lifted from a rested boost capacitor. The converter's clock is specified to run, so this is outside regulation and no row holds it, but a system that stops and restarts clk at a high cell voltage reaches it. It is not fixed.
- Operating point with a powered rail. The pre-charge switch was closed at t = 0, so the operating point had vout at 1.18 V while vin was still dark. The comparator's latches and all the level shifters were then powered with both inputs low and had no defined state, and the pump's wells were held only by leakage. At slow_cold with no load the operating point failed gmin and source stepping, and ngspice fell back to a transient operating point that left the latches metastable. A run started that way pumped for seven periods and overshot to 1.267 V. The switch now opens the run and closes after 10 ns, and the load sink rises with the cell, so the operating point is taken with every supply and load at zero. It then converges at every corner (with ngspice's dynamic gmin stepping, never its transient fallback), and the latches decide in the transient as vout rises.
- Kit isolbox diodes. The kit's isolbox on each pump switch's deep n-well first stopped the whole-circuit runs with a time step too small. ngspice named the p-well to deep n-well diode (dinner) of branch A's first switch, the one whose wells float whenever vin and node 1 are equal. The wells were then carried by their junction capacitances as cparasitic (110 fF p-well to deep n-well and 15 fF deep n-well to substrate for a 12 um by 14 um well), and the regulation bench printed the largest forward bias of these junctions (row well_forward_bias). The isolbox is now back in the pump. With the solver settings kept after the profile above (KLU, reltol 3e-4, no trtol, abstol or rshunt) and the circuit of commit 6792f01 (early reset, 80 um clock delay), scratch runs with the isolbox ran every case tried: 8 of 8 regulation runs at slow_cold and fast_hot (vin 0.5 and 0.65 V, 0 and 4 uA) and 2 of 2 start-up runs at 0.5 V (tt and slow_cold), all with gmin raised to 100 pS, and then the same 8 regulation runs and 2 start-up runs at 0.5 V (tt and fast_hot) at ngspice's default gmin, which is therefore kept. The clean-clone sign-off of commit ca0dcf7 then ran all 19 whole-circuit points with the isolbox, and every row with a bench was met (README, section Results). The figures moved by at most a few millivolts against the capacitors. We did not find which of the changes since the attempts below removed the stops, and they are not gone: with the old start `make curves` stopped once, at tt, vin 0.5 V and 3 uA at 53.3 us, on the same diode. With the settled start all 15 points of `make curves` ran (commit a80fc10). The earlier attempts, each on the full 60 us regulation bench at the corners named, were:
  - isolbox w=12u l=14u with the kept settings and steps of at most 1.5 ns: 12 of 15 runs stopped, between 1.2 and 30.5 us, and the start-up run at tt at 36.5 us (the other three were ended unfinished);
  - steps of at most 1 ns: 3 of 4 runs stopped, between 14.6 and 21.5 us;
  - reltol 1e-4 with 2 ns steps: 1 of 2 stopped (slow_cold, 14.5 us);
  - abstol 1 nA: 6 of 7 stopped, with 1.5 or 2 ns steps;
  - 10 kOhm of well contact resistance in series with each junction: 6 of 6 stopped, between 1.5 and 41.5 us (and 3 of 3 short runs with 500 Ohm);
  - gear of first order: 2 of 3 stopped within 12 us.
- Deep n-well on vout. Tied to vout, each deep n-well was forward biased by its p-well during start-up, when the pump nodes rise above vout. Two PMOS selectors now tie it to the higher of the switch's two terminals.
- Stuck start at slow_cold. The output switch's gate clamp was first driven from its receiving node, vout. During a start from zero vout never rises above node 3, so the clamp never reset the gate and vout stayed at 0.09 V. The clamp now takes node 3 of the other branch, which is high while the switch's own node 3 is low.
- Overshoot on the boost plates. The gate clamps kicked the output-twin boost plates past the rail at each edge, which raised the oxide figure. The plate inverter on vout was widened to hold them.
- Undecided free-running start. The start-up bench stopped at 100 us, so at 0.42 V, where vout was still rising at 100 us, it printed no time at all. It now runs to 205 us and reports the run's length and the highest vout on a miss.
