# Whole circuit

The whole-circuit benches run the netlisted top level, tayskip, with the five blocks as schematics. Both are plain ngspice decks in benches/ that share the fixtures in benches/fixtures.inc.

## Benches

| Bench | Start | Length | Figures |
|---|---|---|---|
| regulation | vout pre-charged to 1.18 V through 1 kOhm, released at 2 us | 60 us, saved from 10 us on a 5 ns grid | vout_mean_v, ripple_mv, pin_uw and efficiency_pct over whole skip bursts, oxide_v from 11 us |
| startup | vout and the latch's 'above' at start_rail (0 V unless forced), 'below' at 0 V | until 20 us after vout first reaches 1.155 V, at most 100 us | t_reg_us, the first time vout reaches 1.155 V, and vout_mean_v and ripple_mv from 10 us later |

The fixtures are the cell behind 20 Ohm with 470 pF at vin, the clock through 1 kOhm with 10 ns edges, vref through 100 kOhm and a current sink on vout. The cell rises over the first microsecond.

benches/regulation.py finds the skip bursts from the rising edges of pclk that follow at least one skipped period, and averages over the time from the first burst start to the last. benches/oxide.py reads every MOS device of the simulated netlist and the saved node voltages, and prints the largest |Vgs|, |Vgd| or |Vgb| over the window. The regulation deck writes every node on a 5 ns grid (interp) to keep the file near 100 MB, so the oxide figure reads interpolated voltages and can miss a spike much shorter than 5 ns. benches/startup.py finds the crossing and reuses the burst averages. Each has pytest tests in tests/.

## Solver settings

Both decks use gear, reltol 1e-4, steps of at most 2 ns, abstol 100 pA, vntol 10 uV, trtol 1, 2 fF on every node (cshunt) and rshunt 10 TOhm. Each setting was added for a run that stopped without it (below). A whole-circuit microsecond takes about 13 s on one thread.

## Design failures

- Kit isolbox diodes. With the kit's isolbox element on each pump switch's deep n-well, the whole-circuit runs stopped with a time step too small on the isolbox diodes. The wells are now carried by their junction capacitances as cparasitic (110 fF p-well to deep n-well and 15 fF deep n-well to substrate for a 12 um by 14 um well). The leakage and forward conduction of these junctions are not simulated, which the pending item isolbox_model records.
- Operating point with a lit cell. With the cell at its full voltage from t = 0, the operating point failed at slow_cold, because the pump's wells are then held only by leakage. The cell source now rises over 1 us. The regulation bench pre-charges vout through a switch that lets go at 2 us, in place of initial conditions.
- Deep n-well on vout. Tied to vout, each deep n-well was forward biased by its p-well during start-up, when the pump nodes rise above vout. Two PMOS selectors now tie it to the higher of the switch's two terminals.
- Stuck start at slow_cold. The output switch's gate clamp was first driven from its receiving node, vout. During a start from zero vout never rises above node 3, so the clamp never reset the gate and vout stayed at 0.09 V. The clamp now takes node 3 of the other branch, which is high while the switch's own node 3 is low.
- Overshoot on the boost plates. The gate clamps kicked the output-twin boost plates past the rail at each edge, which raised the oxide figure. The plate inverter on vout was widened to hold them.
- Latch regeneration. With the default abstol of 1 pA, the regeneration of the comparator's latch drove the time step to zero. An abstol of 100 pA lets it through.
- Strobe at 43 us. With abstol 100 pA but without trtol 1, vntol 10 uV and cshunt, the regulation run at tt stopped with a time step too small at 43.3 us, as the strobe fired. Scratch runs of the same deck with trtol 1 alone, and with all three, ran the whole 70 us. The decks use all three, as the comparator bench does.
