# Comparator

The comparator tsk_comparator closes the skip-mode loop. Once a clock period, late in clk low, it compares vdiv with vref, holds the decision in a latch, and gates the pump clock. pclk follows clk unless the held decision is a resolved 'above'. The level shifter, strobe delay, StrongARM, latch and rail detector run from vout. The clock input and the start-up gate run from vin.

## Normal operation

- Clock input. Two inverters on vin buffer clk into clock_bar and clock.
- Level shifter. Two NMOS pull-downs driven from vin flip a cross-coupled pair of narrow, long PMOS loads on vout, giving high and high_bar at vout level. The pull-downs take their gates from two cross-coupled NAND gates on vin, so at each edge the incoming pull-down turns on before the outgoing one turns off.
- Strobe delay. While clk is high the ramp node is emptied over about 50 ns and then held at ground. When clk falls, a PMOS connects a 2.5 MOhm rhigh line of 34 straight segments from vout to the ramp, which charges its 30 fF capacitor, the line's own capacitance and the wiring. A slow inverter trips on the ramp and sets late. strobe is late AND clk low AND armed, so it falls at once when clk rises, and a few nanoseconds after a decision (early reset, below).
- StrongARM. An NMOS input pair of 16 um2 a side, two units a side, compares vdiv with vref. Its outputs out_div and out_ref are reset to vout while strobe is low, and an equaliser joins them then. out_div falls for 'above' (vdiv above vref) and out_ref for 'below'. 4 pF of cap_cmim inside the block holds vref against kickback.
- Output buffers. Two equal inverters in series carry out_div to latch_div and out_ref to latch_ref, so each StrongARM output drives one small gate whatever the latch holds.
- Early reset. armed is set while late is low and falls once out_div_bar or out_ref_bar rises, the first buffer stage after the output that falls. strobe then falls and the StrongARM resets while clk is still low. armed stays low until late falls after the next clk rise.
- Synchronising latch. Two NAND gates hold 'above' and 'below'. A falling latch_div sets 'above' and a falling latch_ref sets 'below'. While the StrongARM resets, both inputs are high and the latch holds.
- Start-up gate. enable is low only for a resolved 'above': above and ready high, below low. It is evaluated on vin, and the NMOS on above and ready are short-channel devices of high threshold, so a latch output on a rail below about 0.5 V reads as low. A pass gate hands enable to stored while clk is low, and a clocked keeper holds it while clk is high. pclk is clk AND stored, so it carries whole clock pulses. A driver of 4 um by 0.3 um drives the clock generator's input.

## Early reset

Without it the StrongARM stayed in evaluation from its decision until clk rose, about a third of the period, with the tail and drains at ground and the input pair in deep triode. The pair's gate held about 65 fC of vdiv's charge all that time, and the divider's tap, with a time constant of 16 us, still carried 2.3 to 5.6 mV of the kick at the next strobe (Divider, section Kickback residual). The early reset returns that charge within a few nanoseconds of the decision, so the tap has the rest of the period to settle.

armed is a third input of the strobe's NAND. It comes from a complex gate with a weak keeper:

- While late is low (from the ramp's reset after clk rises until the ramp fires), a PMOS sets armed and the NMOS path is open.
- While late is high, armed falls through the NMOS on out_div_bar or out_ref_bar. armed_bar then holds it low through a third NMOS in parallel with them, until late falls again. A weak PMOS on armed_bar keeps armed high as long as no decision is out.
- strobe_bar rises through a weak PMOS on armed, and armed's NMOS stands between the NMOS on late and the one on high_bar in strobe_bar's stack.

Choices:

- late gates armed, not high or high_bar. The level shifter's outputs are held only by weak loads, and kicks on them have set the gate-oxide margin before. late is driven by an inverter.
- armed can only rise while late is low, and then the strobe's NAND is open already. So the strobe fires once a period and cannot restart, whatever the StrongARM's outputs do. If no decision comes, strobe still falls when clk rises, as before.
- The decision is read from the first buffer stage, not from out_div and out_ref, so the StrongARM's outputs keep their equal loads, and the reset cannot start before the buffers have passed the decision on. latch_div or latch_ref falls one inverter later, and the reset reaches the latch only after armed, the strobe's NAND and inverter, the reset PMOS and both buffer stages, so the latch has set by then and holds with both inputs high.
- With armed's NMOS at the bottom of the stack, the stack's nodes rose with strobe_bar at the early reset and lifted high_bar through the channel of its NMOS. Between the NMOS on late and the one on high_bar, the node under high_bar's device stays at ground.

Timing in the extracted decision bench (`signoff sim`, scratch copy of the bench that saves every node), at half the rail:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| strobe high, ns | 5.8, 5.9 | 7.3, 7.4 | 4.6, 4.8 |
| losing output low to armed low, ns | 0.9, 1.0 | 1.3 | 0.7 |
| armed high again after clk rises, ns | 26 | 49 | 21 |

The same bench showed one strobe a period at every corner, and the latch kept the decision ('above' in the first period, 'below' in the second).

Release was checked in a scratch deck of the extracted block with vout held at a fixed level, vin at each corner's cell voltage, the divider's top on vout and 6 us of clock (`signoff sim` with a scratch configuration). At 0.5, 0.6, 0.9 and 1.3 V at all three corners, and at 0.7 V at slow_cold, the strobe fired once in every period that it fired at all, armed fell after each decision and rose again in every clk high, and the latch held the decisions ('below' up to 0.9 V, 'above' at 1.3 V). At slow_cold the strobe does not fire at 0.5 or 0.6 V. At 0.6 V late rises 506 to 526 ns after the falling edge, after clk has risen. The layout before the early reset behaved the same there (late 16 to 20 ns earlier, strobe at most 65 mV), so this is the strobe delay's limit on a low rail, not the early reset's. The same deck on the schematic at 0.5, 0.6, 0.7, 0.9 and 1.3 V gave the same, except that the schematic's strobe still fires at slow_cold and 0.6 V.

## Start-up

The rail detector holds the latch at 'below' until vout is high enough for the StrongARM to resolve. Its sense node rises once vout exceeds vin by about a PMOS threshold, against a sink of three long NMOS in series gated by vin. ready then releases the latch's third input. A second PMOS, switched on by ready, lowers the trip on the way down and so gives hysteresis.

With the latch at 'below' the gate passes every clock pulse. Without the detector, a latch that powers up in 'above' on a rail of a few hundred millivolts could be read before the comparator is able to write it, and the output would park there. The start-up bench begins with the latch at 'above' for this reason.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vin | supply | | cell input, supply of the clock input and the start-up gate |
| vout | supply | | regulated rail, supply of the rest of the block |
| vss | ground | | |
| clk | input | vin | external 1 MHz clock |
| vref | input | | 0.6 V reference from a 100 kOhm source |
| vdiv | input | | divider tap |
| pclk | output | vin | gated pump clock |

The latch outputs are the internal nodes `above` and `below`. Benches set initial conditions on them, so the names stay. The layout labels every routed inner net in its top cell, so the extracted netlist keeps these names too.

## Sizes that matter

| Device | Size | Reason |
|---|---|---|
| input pair xinput_div1, xinput_div2, xinput_ref1, xinput_ref2 | two units a side of w 4 um, l 2 um | offset sigma under 4 mV at every corner; one unit of 4 um by 2 um a side gave 4.45 mV at fast_hot |
| cross-coupled NMOS | w 2 um, l 0.5 um | long, so their mismatch adds little to the pair's |
| tail xtail1, xtail2 | two halves of w 1 um, l 0.13 um | drawn mirrored, so tail and vss sit alike on both sides |
| matching dummies | as the row they close | shorted, so LVS drops them |
| vref capacitor xreference1 to xreference4 | four units of 25.8 um square, 4 pF | holds vref against kickback; the kit draws no MIM over 30 um a side |
| ramp resistor xramp_resistor1 to xramp_resistor34 | rhigh, w 0.5 um, 34 segments of 25 um | strobe after half of branch B's last packet at every corner and crossing, and at least 90 ns before the rising edge |
| trigger inverter | w 0.15 um, l 2 um | slow gain stage, the ramp crosses slowly |
| strobe NAND pull-up on armed xstrobe_bar_p3 | w 0.15 um, l 0.5 um | a slow rise of strobe_bar at the early reset; at w 0.3 um, l 0.13 um it kicked strobe 0.17 V above vout (schematic, slow_cold) |
| early reset xarm_p1, xarm_n1 to xarm_n4, xarmed_bar_p, xarmed_bar_n, xstrobe_bar_n3 | w 0.15 to 0.3 um, l 0.13 um | small, late carries two of them and the buffered outputs one each |
| early reset keeper xarm_keep | w 0.15 um, l 1 um | weak, so the NMOS on a decision pull armed down at once |
| strobe pull-up xstrobe_p | w 0.6 um, l 1 um | a slow rise of strobe lets the reset devices' charge flow to vout instead of lifting the outputs; four times the first cut's width for the drawn strobe's 39 fF of wiring |
| equaliser xequalise | w 0.3 um, l 0.13 um | shares the reset kick between the two outputs |
| output buffers xbuffer_*, xdrive_* | w 0.3 um, l 0.13 um | the same load on out_div and out_ref in either latch state |
| ramp reset xramp_reset | w 0.15 um, l 1 um | empties the ramp over about 50 ns, so the trigger's output is not kicked below ground |
| level shifter loads | w 0.15 um, l 1 um | weak enough that 0.5 V on the pull-downs wins at slow_cold |
| devices on vin | l 0.3 to 0.5 um | at ss and 0 C a 0.13 um NMOS has a threshold within 30 mV of a 0.5 V cell |
| gate NMOS xenable_n1, xenable_n3 | w 0.5 um, l 0.13 um | high threshold, so an 'above' on a low rail does not stop the clock |
| rail detector sink | three NMOS, w 0.15 um, l 10 um | a few nA, so the detector costs nothing in regulation |

## Layout

The block is drawn by layout/tsk_comparator.tcl, which places the kit's Magic generators and wires them on straight tracks. It reads the device sizes and nets from ip/tsk_comparator.sp. `make layout` builds build/layout/tsk_comparator.gds, and doc/layout_tsk_comparator.png is made from it by layout/render.py. The cell is 84.6 um by 197.9 um, 16,736 um2 (`signoff run signoff/tsk_comparator.toml`), with high and high_bar kept off neighbouring tracks (doc/layout.md). Before the early reset it was 84.6 um by 194.3 um, 16,431 um2.

- Floorplan. The 4 pF array (two columns of two) sits at the bottom, with the ramp resistor's 34 segments and its 30 fF capacitor above it. Above them are the matched rows, then the StrongARM's reset PMOS and output buffers, then the latch and the rest of the vout logic, one row of PMOS and one of NMOS, and at the top the vin logic in the same way. Each PMOS row has an n-well of its own, so the vin PMOS and the vout PMOS never share one.
- Matching. The input pair is a common centroid of two rows, xinput_div1 and xinput_ref1 over xinput_ref2 and xinput_div2, so each side has one unit in each row, on opposite diagonals. The cross-coupled NMOS and PMOS pairs are mirrored. Every matched row ends in a shorted dummy of the row's size at each end.
- Symmetry. The matched rows, the reset PMOS and the output buffers are mirror symmetric about one axis, guard-ring vias included. The drain, output and buffered output pairs have mirrored Metal4 trunks and Metal3 tracks, and strobe and tail have two mirrored trunks each, so they couple alike into both sides.
- Early reset. Its ten devices stand in side groups right of the symmetric part of two rows, the PMOS beside the reset PMOS and the NMOS beside the output buffers, so the vout rows keep their devices and width. Terminals in a side group do not move a trunk, so late and strobe_bar keep their trunks and every track of the strobe delay in the vout rows stays where it was. The cell is 3.6 um taller for the new tracks.
- Wiring. Every device has the generator's guard ring. Sources, drains and rings rise on Metal2 to Metal3 tracks above their row, gates fall to tracks below it, and nets that span rows run on Metal4 trunks placed near their terminals. The ports have trunks at the right edge and carry their labels there on Metal4. The capacitor plates reach their trunks on Metal5.

The table gives the sum of the extracted wiring capacitors on each net (`signoff extract signoff/tsk_comparator.toml tsk_comparator`), device capacitance excluded, before and after the early reset. The sums before come from the netlist that `signoff sim` extracted from the layout as it was.

| Net | Before, fF | With the early reset, fF |
|---|---|---|
| out_div, out_ref | 15.8, 16.1 | 16.1, 16.3 |
| drain_div, drain_ref | 11.7, 11.6 | 11.7, 11.6 |
| ramp, besides the 30 fF capacitor | 28.1 | 28.5 |
| late_bar | 9.8 | 12.2 |
| late | 15.8 | 26.4 |
| strobe | 33.0 | 33.9 |
| high, high_bar | 27.3, 21.7 | 21.4, 21.9 |
| high to high_bar | 3.8 | 4.2 |
| out_div_bar, out_ref_bar | 8.4, 9.1 | 12.5, 13.6 |
| armed, armed_bar | | 9.7, 7.2 |

## Results

The figures below come from the extracted layout, simulated in ngspice with the kit's models. The decision bench takes the divider's schematic, the other benches its extracted layout. The decision bench (benches/comparator_decision.sp) runs the block behind the real divider and reference source for three clock periods. vdiv is set 10 mV above vref for the first decision and 10 mV below for the second, and the bench prints the time from the strobe's rising edge to the latch output that the decision sets.

Decision bench, `signoff run signoff/tsk_comparator.toml` with the 34-segment ramp, which ended in SIGNOFF PASS (DRC, LVS and decision_time). The figures before the early reset come from the same bench on the earlier layout with thirty segments, built from the earlier script and schematic in a scratch folder (`signoff sim` with a scratch copy of the configuration):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| decision_ns, above and below | 2.47, 2.74 | 3.28, 3.64 | 1.95, 2.15 |
| strobe after the falling edge, ns | 269.5, 257.4 | 408.3, 383.3 | 172.3, 171.8 |
| decision_ns before the early reset | 2.35, 2.59 | 3.10, 3.45 | 1.86, 2.04 |
| strobe after the falling edge before, ns, thirty segments | 224.8, 219.1 | 345.4, 332.2 | 144.7, 144.5 |

The limit on decision_ns is 100 ns. The decision takes 0.1 to 0.2 ns longer, because the buffered outputs now also drive the early reset. The latest strobe (slow_cold) comes about 92 ns before the next rising edge.

The strobe samples the rail after branch B's packet from the falling edge has landed. The pump bench gives the time by which half of that packet has reached vout (packet_b_ns), 71 ns at fast_hot to 265 ns at slow_cold with the clock generator's 80 um delay resistor. With thirty segments the extracted strobe came 3 ns before it at ss_passives_fast, a crossing of slow transistors, which set the packet, and fast passives, which set the ramp. With 34 segments it follows by 40 ns there and by 91 ns or more at every other corner and crossing (doc/crossings.md, section Packet and strobe). More segments would run the strobe at slow_cold into the rising edge. The offset and regulation figures below were taken with thirty segments. With 34 segments the clean-clone sign-off run of commit 6792f01 gave offset sigmas of 2.04, 1.92 and 2.51 mV (tt, slow_cold, fast_hot), every one of the 90 samples with a value, and met every whole-circuit row (README, section Results).

Offset bench (benches/comparator.sp), `signoff sim signoff/tayskip.toml comparator --samples 30 --corner tt,slow_cold,fast_hot -j 2`, extracted comparator and divider, 30 mismatch samples a corner:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset_mv, sigma of 30 | 1.86 | 1.72 | 2.17 |
| offset_mv, mean | -1.77 | -2.30 | -1.03 |
| offset_mv, range | -5.55 to 1.48 | -6.16 to 0.97 | -4.50 to 3.23 |
| latch_misses | 0 | 0 | 0 |
| t_strobe_ns, range | 225.3 to 233.7 | 343.6 to 360.4 | 144.6 to 150.5 |
| i_vout_na, range | 1062 to 1112 | 887 to 940 | 1435 to 1554 |

Every sample gave a value, 90 of 90. The limit on the offset sigma is 4 mV at each corner. Before the early reset the sigmas were 1.98, 1.80 and 2.18 mV (the whole-circuit sign-off's run), and the same bench on the earlier layout gave at tt a mean of -1.57 mV, from -5.55 to 2.67 mV, and i_vout_na of 1015 to 1071 (scratch configuration, 30 samples). The mismatch draws differ between the two netlists, so single samples do not compare. The mean offset of -1.0 to -2.3 mV has no isolated cause yet; the drain tracks, which cross in two rows of the common centroid, are one candidate. The early reset costs about 45 nA more from vout at tt, which fits the roughly 40 to 50 fF of its nets and of late's longer route (extracted sums) that switch once a period. The supply current is well above the 0.2 uA that the stage sizing assumed; the ramp's own capacitance and the StrongARM's reset take most of it.

Whole-circuit regulation bench, `signoff sim signoff/tayskip.toml regulation` at the two cases below, with the extracted comparator and divider, against the same cases of the whole-circuit sign-off before the early reset (Tayskip, section Results):

| Figure | slow_cold, vin 0.65 V, 4 uA | before | fast_hot, vin 0.5 V, no load | before |
|---|---|---|---|---|
| vout_mean_v | 1.2136 | 1.2104 | 1.2065 | 1.2043 |
| ripple_mv | 109.5 | 115.7 | 53.5 | 60.2 |
| oxide_v | 1.2924 | 1.2904 | 1.2508 | 1.2504 |
| well_forward_v | -0.3435 | -0.3426 | -0.0560 | -0.0560 |
| pin_uw | 13.68 | 13.43 | 3.78 | 3.58 |

The mean output rose by 2 to 3 mV. Before the early reset vdiv stood 2 to 6 mV above its mean at each strobe, so the comparator saw the rail high and stopped the pump a little early. The worst gate-oxide figure at slow_cold is now on xbelow_bar_n, the vin inverter on below, with below 33 mV above vout as above rose at an 'above' decision. The coupling from above to below grew from 2.5 to 2.9 fF when set_gate was kept off below (design failures). It is 28 mV inside the limit, and the device that was worst in that case before, the level shifter's pull-down on high_bar, went from 1.290 V to 1.288 V. The other gate-oxide cases, among them slow_cold at vin 0.5 V with no load, which gave the worst figure of 1.301 V before, were not run again.

The start-up bench, `signoff sim signoff/tayskip.toml startup --at vdd=0.5 --at iload=4u` with the extracted comparator and divider, gave t_reg_us of 33.7 at tt and 75.0 at slow_cold, with vout_mean_v 1.205 and 1.198 V after it, against 33.3 and 74.9 us before (Tayskip, section Results). fast_hot and the run at 0.42 V were not run again.

The first cut's schematic, with one 1350 um ramp resistor and one input unit of 8 um a side, gave an offset sigma of 2.08 mV at tt, 1.80 mV at slow_cold and 2.76 mV at fast_hot in `.ci/run`, with the strobe 230 to 242 ns after the falling edge at tt.

## Design failures

- Time step too small in the whole circuit. A first comparator made its strobe with a one-shot and a detector with feedback. Alone it ran at all three corners, but in the whole circuit at tt the run stopped near 3.3 us with a time step too small, also with abstol 100 pA. The strobe is now a plain AND of the ramp's trigger with clk low, with no one-shot and no positive feedback outside the StrongARM and the latch.
- Offset at fast_hot. With a pair of 4 um by 2 um the offset sigma was 4.45 mV at fast_hot, over the 4 mV limit. The pair is now 8 um by 2 um a side, drawn as two units of 4 um.
- Late strobe at slow_cold. With a ramp resistor of 1620 um the strobe came 432 to 456 ns after the falling edge at slow_cold, within 45 ns of the next rising edge. The resistor was shortened to 1350 um, and after the split below to 750 um.
- Clock stopped on a low rail. With long-channel NMOS in the gate, `make startup-forced` at slow_cold (vout from 0.3 V, latch at 'above') held pclk low until 32.7 us, while the 4 uA sink pulled vout to -0.18 V, because 0.3 V on a long NMOS at ss turns it on. The gate's NMOS on above are now short, and ready is a third input. A scratch deck of the block with vout held at 0.3 V and the latch at 'above' then gave pclk from the first clock edge after the cell had risen, at ss and 0 C with a 0.5 V cell and at ff and 70 C with 0.65 V. With vout at 1.22 V (1.245 V at ff) and vdiv 3 mV above or below vref, pclk stayed low or followed clk as it should.
- Kicks below ground. In the whole circuit at fast_hot, the ramp's 5 ns reset kicked late_bar 0.13 V below ground through the trigger inverter, and the inverter after it saw 1.37 V. The reset is now a weak, long device. In the drivers' level shifters, a pull-down driven straight from its phase kicked its node 0.14 V below ground as it turned off (scratch deck of one boost driver at fast_hot). This block's level shifter had the same form, at tt 0.05 V of kick in the whole circuit, and both now take their gates from two cross-coupled NAND gates.
- Outputs above vout. At slow_cold in the whole circuit the output that stayed high rose to 1.33 V at a reset, with vout at 1.22 V, and both outputs rose by about 0.09 V at each strobe (scratch deck of the block at slow_cold). Channel charge of the reset devices and coupling from the rising output lifted them. An equaliser now joins the outputs during reset, and strobe rises through a weak PMOS. The scratch deck then gave 1.242 V.
- Operating point. The level shifter and the latches have no defined state while the cell is still dark. The bench sets initial conditions on the latch, the level shifter, the ramp and the rail detector, and takes the divider ratio from the transient's own operating point.
- Decision taken in one step. At reltol 1e-3 ngspice took the StrongARM's regeneration in one or two steps and landed on either side. The bench uses gear, reltol 1e-4, trtol 1 and steps of at most 2 ns.
- Strobe too late after the resistor split. The kit's rhigh model puts half of a resistor's own capacitance on each end. With one 1350 um resistor, half of it sat on the driven end and did not delay the ramp. In thirty segments it is spread along the line, and the schematic's strobe moved from 236 ns to 311 to 356 ns after the falling edge at tt (decision bench). With the extracted wiring it came 440 ns after the edge at tt and not before the next rising edge at slow_cold. The line is now 750 um, thirty segments of 25 um.
- Wire loads of the first routing. The first layout ran every track to trunks at the block's right edge. The extracted ramp carried 120 fF and out_div 185 fF, and the strobe never fired. The trunks now sit near their nets' terminals (ramp 28 fF, out_div 19 fF in the final layout).
- Offset from the routing. With trunks placed for length alone, the extracted comparator needed more than 12 mV to decide 'above', outside the offset bench's search. Mirrored trunks and tracks for the drain and output pairs brought the mean offset to -3 mV at tt (30 samples), with 1.5 fF from strobe on drain_ref against 0.16 fF on drain_div. With two mirrored trunks for strobe the mean was 0.04 mV on that layout, before the latch was buffered.
- Generator devices that break the deck. The kit's Magic MOS generator, with a gate contact at one end only, fails pSD.i and pSD.j at the other end, and its vias fail M1.b, M1.d, M2.b and V1.b on narrow devices. The script asks for contacts at both ends and no vias, moves the poly contacts 0.2 um out, and draws its own Via1 with Metal1 of legal area.
- EXTBlock between segments. The finishing script covers each rhigh strip with its own EXTBlock, 0.18 um past the poly, which left 0.12 um between neighbouring segments (EXTB.b, 0.31 um). The segments are now 0.68 um apart.
- MIM links. A TopMetal1 bar on the array's top edge was 1.1 um from the plates (TM1.b, 1.64 um), a wide TopVia1 region held several cuts too close to its edge (TV1.d), and the Metal5 rail under the array was 0.3 um from the plates (M5.f). The bar is now 0.6 um higher on short risers, each TopVia1 region holds one cut, and the rail is 0.9 um from the plates.
- Decision held by the latch's state. The offset bench's search gave offsets within 0.1 mV of zero in 19 of 30 samples at fast_hot (schematic), after one 'below' followed by 'above' at every later step. Single decisions at fixed inputs showed why: sample 1 decided 'below' at +0.5 mV from a latch at 'below' and 'above' at -0.5 mV from a latch at 'above'. The NAND gates loaded out_div and out_ref differently in the two states. Two equal inverters now buffer each output, and the same decisions came out from either state in six samples at fast_hot (schematic, 0.5 mV either way). The search can stop at its first 'below', so offset figures taken with the unbuffered latch, the first cut's included, may read low.
- Offset at fast_hot after extraction. With the latch buffered, the extracted block gave offsets from -8.5 to 7.3 mV at fast_hot, and one sample beyond the search's 12 mV. The schematic gave a sigma of 2.14 mV there, and 3.84 mV once 35 fF was added on strobe (29 of 30 samples, one beyond 12 mV). The drawn strobe carries 39 fF of wiring, and its slow rise left the reset PMOS partly on while the tail already conducted, so their mismatch reached the outputs. xstrobe_p is now 0.6 um wide, four times the first cut, and the extracted sigma at fast_hot is 2.29 mV.
- Outputs above vout in the whole circuit. With the extracted block in the regulation bench at 0.65 V, the StrongARM's outputs and drains rose about 65 mV above vout as the strobe rose, from the channel charge of the 0.3 um reset devices, and the rail detector's sense node by 62 mV through 4.5 fF from the strobe trunk. On a rail near 1.27 V that put 1.32 to 1.34 V across the output buffers and the ready inverter (tt and slow_cold, no load). The reset devices and the equaliser are now 0.15 um wide, which halves their charge and cut the strobe's coupling to out_ref from 6.1 to 2.1 fF, and the router keeps sense off the tracks and trunk slots beside the swinging nets.
- Strobe kicked above vout by the early reset. With the early reset's pull-up on strobe_bar as large as the others (w 0.3 um, l 0.13 um), strobe_bar rose within 0.2 ns when armed fell, and the channel of the long strobe pull-up carried the edge into strobe, which reached 1.36 V on a 1.2 V rail (schematic decision bench, tt; 0.17 V above vout at slow_cold). That PMOS is now w 0.15 um, l 0.5 um, and the overshoot is 0.08 V or less (schematic), within what the reset at clk rise gives.
- high_bar lifted by the strobe's stack. With armed's NMOS at the bottom of strobe_bar's stack, the stack's nodes charged through the NMOS on high_bar when strobe_bar rose at an early reset, and its channel lifted high_bar 58 mV above vout (schematic, tt). armed's NMOS now sits between the NMOS on late and the one on high_bar, so the node under the high_bar device stays at ground. With armed's NMOS at the top, the same kick was 19 mV.
- Strobe delay moved by the new devices' routing. With the early reset's devices inserted into the vout rows next to the strobe's NAND, the router gave the vout rows' nets other tracks. The ramp's track moved from beside strobe_bar to between high and high_bar, the ramp's wiring fell from 28.1 to 27.1 fF with 3.5 fF of it to high, and the strobe fired 1.6 to 3.9 ns earlier (extracted decision bench). The cell also grew from 84.6 to 89.8 um in width, as the widest vout row took a device and the mirrored tracks of out_div_bar and out_ref_bar to a PMOS stack of the first cut reached past the left edge. That stack is now the weak keeper. The new devices now stand in side groups of the reset PMOS and output buffer rows, and a side group's terminals do not move a trunk, so the strobe delay's tracks and trunks in the vout rows are as they were. The strobe now fires 1.6 to 3.8 ns later than before, about 1 % (see the results): late carries 10.6 fF more for its route to the side groups, and late_bar 2.4 fF more from the vin track that the rule below moved beside it.
- high_bar lifted by latch_ref. With the early reset, latch_ref returns high while clk is still low. In the first layout with side groups it ran on the track between high and high_bar over 11 um, with 1.75 fF to high_bar, and lifted high_bar 62 mV above vout at each 'below' decision (extracted decision bench, tt). That adds directly to the gate-oxide figure of the level shifter's pull-down on high_bar. latch_div and latch_ref are now kept apart from high, high_bar and sense like the other swinging nets of the vout logic, and high_bar rises 24 mV at most, at a 'below' decision, from 0.87 fF to below. Before the early reset the falling latch_ref cancelled that kick, and high_bar rose 13 mV.
- set_gate pulled below ground at a decision. In the regulation run at slow_cold, vin 0.65 V and 4 uA, the worst gate-oxide figure rose from 1.290 V to 1.310 V: set_gate, on the gate of the level shifter's pull-down on high_bar, sampled 50 mV below ground at an 'above' decision while vout stood at 1.271 V. Its trunk ran on the slot beside below's, with 2.55 fF between them. The same dip was in the runs before the early reset (41 mV at 31.3 us in the earlier run of the same case), and the decision now falls on another point of the bench's 5 ns grid. set_gate is now kept off above and below, which leaves 1.07 fF to below, and set_gate's dip in the decision bench fell from 57 to 27 mV (tt). The run then gave 1.292 V, on xbelow_bar_n as below rose at a 'below' decision.
