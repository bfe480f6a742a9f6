Tayskip comparator decision time
.include $ROOT/benches/fixtures.inc
.include $ROOT/ip/tsk_divider.sp    ; the divider is the source of vdiv here, not a block under test

* COMPARATOR AND ITS BENCH
* As in the offset bench: the divider's top through 100 Ohm with 200 pF, so
* it is as stiff as vout against kickback.
vrail vout 0 {vrail}
vdivider drive 0 1.2
rdivider drive top 100
cdivider top 0 200p
xcell vin 0 cell_source
xclock clk 0 clock_source
xreference vref 0 reference_source
xdivider top 0 vdiv tsk_divider
xdut vin vout 0 clk vref vdiv pclk tsk_comparator

* CLOCK GENERATOR INPUT
xloadp pclkb pclk vin vin sg13_lv_pmos w=2u l=0.5u
xloadn pclkb pclk 0 0 sg13_lv_nmos w=1u l=0.5u

* START STATE
* The latch starts at 'below' and the StrongARM reset, as in the offset bench.
* Every node named here is labelled in the layout's top cell.
.ic v(xdut.above)=0 v(xdut.below)={vrail} v(xdut.out_div)={vrail} v(xdut.out_ref)={vrail}
+ v(xdut.high)={vrail} v(xdut.high_bar)=0 v(xdut.ramp)=0 v(xdut.strobe)=0
+ v(xdut.sense)={vrail} v(xdut.ready)={vrail}

* STEP CONTROL
* As in the offset bench, for the same reasons.
.options method=gear reltol=1e-4 vntol=1e-5 trtol=1 rshunt=1e12 cshunt=2e-15
.csparam rail={vrail}
.csparam cell={vdd}

.control
save v(xdut.above) v(xdut.below) v(xdut.out_div) v(xdut.out_ref) v(xdut.strobe) v(clk) v(vdiv) v(top)

* DIVIDER RATIO
* Taken from the transient's own operating point, then the top is set for
* vdiv 10 mV above vref.
stop when time > 0.1e-6
tran 20n 2.7u 0 2n
let t_reached = time[length(time) - 1]
if t_reached lt 0.1e-6
  echo "error: the simulation stopped at $&t_reached s"
  quit 1
end
let ratio = v(vdiv)[0] / v(top)[0]
alter vdivider dc = 0.61 / ratio

* SECOND DECISION
* The first decision follows the falling edge at 1 us and sets 'above'. At
* 1.6 us, with clk high and the StrongARM reset, the top moves for vdiv 10 mV
* below vref, and the decision after the falling edge at 2 us sets 'below'.
delete all
stop when time > 1.6e-6
resume
let t_reached = time[length(time) - 1]
if t_reached lt 1.6e-6 - 1e-9
  echo "error: the simulation stopped at $&t_reached s"
  quit 1
end
alter vdivider dc = 0.59 / ratio
delete all
resume
let t_reached = time[length(time) - 1]
if t_reached lt 2.7e-6 - 1e-9
  echo "error: the simulation stopped at $&t_reached s"
  quit 1
end

* FIGURES
* From the strobe's rising edge to the latch output that the decision sets,
* each at half the rail. Both decisions print decision_ns.
meas tran strobe_above when v(xdut.strobe)=0.5*rail rise=1 from=1u to=1.5u
meas tran set_above when v(xdut.above)=0.5*rail rise=1 from=1u to=1.5u
meas tran strobe_below when v(xdut.strobe)=0.5*rail rise=1 from=2u to=2.5u
meas tran set_below when v(xdut.below)=0.5*rail rise=1 from=2u to=2.5u
meas tran resolve_above when v(xdut.out_div)=0.5*rail fall=1 from=1u to=1.5u
meas tran resolve_below when v(xdut.out_ref)=0.5*rail fall=1 from=2u to=2.5u
let decision_above_ns = (set_above - strobe_above) * 1e9
let decision_below_ns = (set_below - strobe_below) * 1e9
let resolve_above_ns = (resolve_above - strobe_above) * 1e9
let resolve_below_ns = (resolve_below - strobe_below) * 1e9
meas tran fall_above when v(clk)=0.5*cell fall=1 from=0.9u to=1.5u
meas tran fall_below when v(clk)=0.5*cell fall=1 from=1.9u to=2.5u
let strobe_above_ns = (strobe_above - fall_above) * 1e9
let strobe_below_ns = (strobe_below - fall_below) * 1e9
echo "decision_ns = $&decision_above_ns"
echo "decision_ns = $&decision_below_ns"
echo "resolve_above_ns = $&resolve_above_ns"
echo "resolve_below_ns = $&resolve_below_ns"
echo "strobe_above_ns = $&strobe_above_ns"
echo "strobe_below_ns = $&strobe_below_ns"
.endc
.end
