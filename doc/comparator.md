# Comparator

The comparator tsk_comparator closes the skip-mode loop. Once a clock period, late in clk low, it compares vdiv with vref, holds the decision in a latch, and gates the pump clock. pclk follows clk unless the held decision is a resolved 'above'. The level shifter, strobe delay, StrongARM, latch and rail detector run from vout. The clock input and the start-up gate run from vin.

## Normal operation

- Clock input. Two inverters on vin buffer clk into clock_bar and clock.
- Level shifter. Two NMOS pull-downs driven from vin flip a cross-coupled pair of narrow, long PMOS loads on vout, giving high and high_bar at vout level. The pull-downs take their gates from two cross-coupled NAND gates on vin, so at each edge the incoming pull-down turns on before the outgoing one turns off.
- Strobe delay. While clk is high the ramp node is emptied over about 50 ns and then held at ground. When clk falls, a PMOS connects a 2.2 MOhm rhigh line of thirty straight segments from vout to the ramp, which charges its 30 fF capacitor, the line's own capacitance and the wiring. A slow inverter trips on the ramp and sets late. strobe is late AND clk low, so it falls at once when clk rises.
- StrongARM. An NMOS input pair of 16 um2 a side, two units a side, compares vdiv with vref. Its outputs out_div and out_ref are reset to vout while strobe is low, and an equaliser joins them then. out_div falls for 'above' (vdiv above vref) and out_ref for 'below'. 4 pF of cap_cmim inside the block holds vref against kickback.
- Output buffers. Two equal inverters in series carry out_div to latch_div and out_ref to latch_ref, so each StrongARM output drives one small gate whatever the latch holds.
- Synchronising latch. Two NAND gates hold 'above' and 'below'. A falling latch_div sets 'above' and a falling latch_ref sets 'below'. While the StrongARM resets, both inputs are high and the latch holds.
- Start-up gate. enable is low only for a resolved 'above': above and ready high, below low. It is evaluated on vin, and the NMOS on above and ready are short-channel devices of high threshold, so a latch output on a rail below about 0.5 V reads as low. A pass gate hands enable to stored while clk is low, and a clocked keeper holds it while clk is high. pclk is clk AND stored, so it carries whole clock pulses. A driver of 4 um by 0.3 um drives the clock generator's input.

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
| ramp resistor xramp_resistor1 to xramp_resistor30 | rhigh, w 0.5 um, thirty segments of 25 um | strobe 222 to 228 ns after the falling edge at tt, extracted |
| trigger inverter | w 0.15 um, l 2 um | slow gain stage, the ramp crosses slowly |
| strobe pull-up xstrobe_p | w 0.6 um, l 1 um | a slow rise of strobe lets the reset devices' charge flow to vout instead of lifting the outputs; four times the first cut's width for the drawn strobe's 39 fF of wiring |
| equaliser xequalise | w 0.3 um, l 0.13 um | shares the reset kick between the two outputs |
| output buffers xbuffer_*, xdrive_* | w 0.3 um, l 0.13 um | the same load on out_div and out_ref in either latch state |
| ramp reset xramp_reset | w 0.15 um, l 1 um | empties the ramp over about 50 ns, so the trigger's output is not kicked below ground |
| level shifter loads | w 0.15 um, l 1 um | weak enough that 0.5 V on the pull-downs wins at slow_cold |
| devices on vin | l 0.3 to 0.5 um | at ss and 0 C a 0.13 um NMOS has a threshold within 30 mV of a 0.5 V cell |
| gate NMOS xenable_n1, xenable_n3 | w 0.5 um, l 0.13 um | high threshold, so an 'above' on a low rail does not stop the clock |
| rail detector sink | three NMOS, w 0.15 um, l 10 um | a few nA, so the detector costs nothing in regulation |

## Layout

The block is drawn by layout/tsk_comparator.tcl, which places the kit's Magic generators and wires them on straight tracks. It reads the device sizes and nets from ip/tsk_comparator.sp. `make layout` builds build/layout/tsk_comparator.gds, and doc/layout_tsk_comparator.png is made from it by layout/render.py. The cell is 84.6 um by 194.3 um, 16431 um2 (`signoff run signoff/tsk_comparator.toml`), with high and high_bar kept off neighbouring tracks (doc/layout.md).

- Floorplan. The 4 pF array (two columns of two) sits at the bottom, with the ramp resistor's thirty segments and its 30 fF capacitor above it. Above them are the matched rows, then the StrongARM's reset PMOS and output buffers, then the latch and the rest of the vout logic, one row of PMOS and one of NMOS, and at the top the vin logic in the same way. Each PMOS row has an n-well of its own, so the vin PMOS and the vout PMOS never share one.
- Matching. The input pair is a common centroid of two rows, xinput_div1 and xinput_ref1 over xinput_ref2 and xinput_div2, so each side has one unit in each row, on opposite diagonals. The cross-coupled NMOS and PMOS pairs are mirrored. Every matched row ends in a shorted dummy of the row's size at each end.
- Symmetry. The matched rows, the reset PMOS and the output buffers are mirror symmetric about one axis, guard-ring vias included. The drain, output and buffered output pairs have mirrored Metal4 trunks and Metal3 tracks, and strobe and tail have two mirrored trunks each, so they couple alike into both sides.
- Wiring. Every device has the generator's guard ring. Sources, drains and rings rise on Metal2 to Metal3 tracks above their row, gates fall to tracks below it, and nets that span rows run on Metal4 trunks placed near their terminals. The ports have trunks at the right edge and carry their labels there on Metal4. The capacitor plates reach their trunks on Metal5.

| Net | Extracted capacitance |
|---|---|
| out_div, out_ref | 19.5 fF, 19.6 fF |
| drain_div, drain_ref | 11.5 fF, 11.4 fF |
| ramp | 28.1 fF, besides the 30 fF capacitor |
| strobe | 39.0 fF |

## Results

The figures below come from the extracted layout, simulated in ngspice with the kit's models, with the divider as its schematic. The decision bench (benches/comparator_decision.sp) runs the block behind the real divider and reference source for three clock periods. vdiv is set 10 mV above vref for the first decision and 10 mV below for the second, and the bench prints the time from the strobe's rising edge to the latch output that the decision sets.

Decision bench, `signoff run signoff/tsk_comparator.toml`, which ended in SIGNOFF PASS:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| decision_ns, above and below | 2.49, 2.63 | 3.32, 3.52 | 1.96, 2.07 |
| strobe after the falling edge, ns | 222 to 228 | 338 to 351 | 147 |

The limit on decision_ns is 100 ns. The latest strobe (slow_cold) comes about 150 ns before the next rising edge, which resets the StrongARM.

Offset bench (benches/comparator.sp), `signoff sim` with the comparator's layout key in a scratch copy of signoff/tayskip.toml, 30 mismatch samples:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset_mv, sigma of 30 | 1.77 | 1.74 | 2.29 |
| offset_mv, mean | 1.69 | 1.19 | 2.07 |
| offset_mv, range | -2.64 to 4.87 | -3.33 to 4.46 | -4.03 to 5.96 |
| t_strobe_ns, range | 224 to 234 | 346 to 368 | 145 to 151 |
| i_vout_na, range | 1084 to 1158 | 921 to 991 | 1465 to 1596 |

The limit on the offset sigma is 4 mV at each corner. The supply current is well above the 0.2 uA that the stage sizing assumed; the ramp's own capacitance and the StrongARM's reset take most of it.

The mean offset is 1.2 to 2.1 mV. A likely cause, not isolated yet, is that the drain tracks cross in two rows of the common centroid, so one lies above the other and they do not see the same neighbours.

In a scratch copy of the decision bench, at each corner's vrail, the StrongARM's outputs rose 45 mV (tt), 76 mV (slow_cold) and 24 mV (fast_hot) above vrail at a strobe, with reset devices of 0.3 um. The reset devices are now 0.15 um wide (see the design failures below), and the offset bench at fast_hot then gave a sigma of 2.18 mV over 30 samples, from -4.64 to 3.82 mV (extracted, `signoff sim signoff/tayskip.toml comparator --corner fast_hot --samples 30`). The tt and slow_cold figures in the table above were taken with the 0.3 um reset devices and were not run again.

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
