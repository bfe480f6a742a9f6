# Comparator

The comparator tsk_comparator closes the skip-mode loop. Once a clock period, late in clk low, it compares vdiv with vref, holds the decision in a latch, and gates the pump clock. pclk follows clk unless the held decision is a resolved 'above'. The level shifter, strobe delay, StrongARM, latch and rail detector run from vout. The clock input and the start-up gate run from vin.

## Normal operation

- Clock input. Two inverters on vin buffer clk into clock_bar and clock.
- Level shifter. Two NMOS pull-downs driven from vin flip a cross-coupled pair of narrow, long PMOS loads on vout, giving high and high_bar at vout level. The pull-downs take their gates from two cross-coupled NAND gates on vin, so at each edge the incoming pull-down turns on before the outgoing one turns off.
- Strobe delay. While clk is high the ramp node is emptied over about 50 ns and then held at ground. When clk falls, a PMOS connects a 4.3 MOhm rhigh line from vout to the ramp, which charges its 30 fF capacitor and the line's own capacitance. A slow inverter trips on the ramp and sets late. strobe is late AND clk low, so it falls at once when clk rises.
- StrongARM. An NMOS input pair of 16 um2 a side compares vdiv with vref. Its outputs out_div and out_ref are reset to vout while strobe is low, and an equaliser joins them then. out_div falls for 'above' (vdiv above vref) and out_ref for 'below'. 4 pF of cap_cmim inside the block holds vref against kickback.
- Synchronising latch. Two NAND gates hold 'above' and 'below'. A falling out_div sets 'above' and a falling out_ref sets 'below'. While the StrongARM resets, both inputs are high and the latch holds. A dummy gate on out_div gives both outputs the same load.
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

The latch outputs are the internal nodes `above` and `below`. Benches set initial conditions on them, so the names stay.

## Sizes that matter

| Device | Size | Reason |
|---|---|---|
| input pair xinput_div, xinput_ref | w 8 um, l 2 um | offset sigma under 4 mV at every corner; 4 um by 2 um gave 4.45 mV at fast_hot |
| cross-coupled NMOS | w 2 um, l 0.5 um | long, so their mismatch adds little to the pair's |
| vref capacitor xreference | 51.6 um square, 4 pF | holds vref against kickback |
| ramp resistor | rhigh, w 0.5 um, l 1350 um | strobe about 260 ns after the falling edge at tt |
| trigger inverter | w 0.15 um, l 2 um | slow gain stage, the ramp crosses slowly |
| strobe pull-up xstrobe_p | w 0.15 um, l 1 um | a slow rise of strobe lets the reset devices' charge flow to vout instead of lifting the outputs |
| equaliser xequalise | w 0.3 um, l 0.13 um | shares the reset kick between the two outputs |
| ramp reset xramp_reset | w 0.15 um, l 1 um | empties the ramp over about 50 ns, so the trigger's output is not kicked below ground |
| level shifter loads | w 0.15 um, l 1 um | weak enough that 0.5 V on the pull-downs wins at slow_cold |
| devices on vin | l 0.3 to 0.5 um | at ss and 0 C a 0.13 um NMOS has a threshold within 30 mV of a 0.5 V cell |
| gate NMOS xenable_n1, xenable_n3 | w 0.5 um, l 0.13 um | high threshold, so an 'above' on a low rail does not stop the clock |
| rail detector sink | three NMOS, w 0.15 um, l 10 um | a few nA, so the detector costs nothing in regulation |

## Results

All figures come from the schematic, simulated in ngspice with the kit's models. The comparator bench runs the StrongARM behind the real divider (ip/tsk_divider.sp) and reference source. It finds the offset with eight decisions of a successive approximation, one per clock period, and takes the offset against a second, undisturbed copy of the divider on the same top.

Comparator bench in `.ci/run` (`signoff run signoff/tayskip.toml`), 30 mismatch samples at each corner.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset_mv, sigma of 30 | 2.08 | 1.80 | 2.76 |
| offset_mv, mean | 1.27 | 0.92 | 1.73 |
| offset_mv, range | -2.61 to 5.50 | -2.65 to 4.33 | -5.59 to 5.62 |
| t_strobe_ns, range | 230 to 242 | 333 to 351 | 149 to 157 |
| i_vout_na, range | 672 to 702 | 480 to 499 | 1012 to 1057 |

The limit on the offset sigma is 4 mV at each corner. The supply current is well above the 0.2 uA that the stage sizing assumed; the ramp's own capacitance and the StrongARM's reset take most of it.

## Design failures

- Time step too small in the whole circuit. A first comparator made its strobe with a one-shot and a detector with feedback. Alone it ran at all three corners, but in the whole circuit at tt the run stopped near 3.3 us with a time step too small, also with abstol 100 pA. The strobe is now a plain AND of the ramp's trigger with clk low, with no one-shot and no positive feedback outside the StrongARM and the latch.
- Offset at fast_hot. With a pair of 4 um by 2 um the offset sigma was 4.45 mV at fast_hot, over the 4 mV limit. The pair is now 8 um by 2 um.
- Late strobe at slow_cold. With a ramp resistor of 1620 um the strobe came 432 to 456 ns after the falling edge at slow_cold, within 45 ns of the next rising edge. The resistor is now 1350 um long.
- Clock stopped on a low rail. With long-channel NMOS in the gate, `make startup-forced` at slow_cold (vout from 0.3 V, latch at 'above') held pclk low until 32.7 us, while the 4 uA sink pulled vout to -0.18 V, because 0.3 V on a long NMOS at ss turns it on. The gate's NMOS on above are now short, and ready is a third input. A scratch deck of the block with vout held at 0.3 V and the latch at 'above' then gave pclk from the first clock edge after the cell had risen, at ss and 0 C with a 0.5 V cell and at ff and 70 C with 0.65 V. With vout at 1.22 V (1.245 V at ff) and vdiv 3 mV above or below vref, pclk stayed low or followed clk as it should.
- Kicks below ground. In the whole circuit at fast_hot, the ramp's 5 ns reset kicked late_bar 0.13 V below ground through the trigger inverter, and the inverter after it saw 1.37 V. The reset is now a weak, long device. In the drivers' level shifters, a pull-down driven straight from its phase kicked its node 0.14 V below ground as it turned off (scratch deck of one boost driver at fast_hot). This block's level shifter had the same form, at tt 0.05 V of kick in the whole circuit, and both now take their gates from two cross-coupled NAND gates.
- Outputs above vout. At slow_cold in the whole circuit the output that stayed high rose to 1.33 V at a reset, with vout at 1.22 V, and both outputs rose by about 0.09 V at each strobe (scratch deck of the block at slow_cold). Channel charge of the reset devices and coupling from the rising output lifted them. An equaliser now joins the outputs during reset, and strobe rises through a weak PMOS. The scratch deck then gave 1.242 V.
- Operating point. The level shifter and the latches have no defined state while the cell is still dark. The bench sets initial conditions on the latch, the level shifter, the ramp and the rail detector, and takes the divider ratio from the transient's own operating point.
- Decision taken in one step. At reltol 1e-3 ngspice took the StrongARM's regeneration in one or two steps and landed on either side. The bench uses gear, reltol 1e-4, trtol 1 and steps of at most 2 ns.
