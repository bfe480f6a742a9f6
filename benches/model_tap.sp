Tayskip divider tap for the loop model
.include $ROOT/benches/fixtures.inc

* DIVIDER AND ITS LOAD
* The comparator loads the tap at rest, with the cell lit and clk held low,
* from a held rail of its own. The top and that rail step by 0.1 V with a
* 10 ns edge at 1 us, each through 10 Ohm.
vtop top_open 0 pwl(0 1.15 1u 1.15 1.01u 1.25)
rtop top_open top 10
vcomparator comparator_open 0 pwl(0 1.15 1u 1.15 1.01u 1.25)
rcomparator comparator_open comparator_rail 10
xcell vin 0 cell_source_lit
vclock clock_open 0 0
rclock clock_open clk 1k
xreference vref 0 reference_source
xdivider top 0 vdiv tsk_divider
xcomparator vin comparator_rail 0 clk vref vdiv pclk tsk_comparator

* START STATE
* As in the comparator's offset bench, the latch at 'below' and the
* StrongARM reset, for an operating point that nothing else decides.
.ic v(xcomparator.above)=0 v(xcomparator.below)=1.15 v(xcomparator.out_div)=1.15
+ v(xcomparator.out_ref)=1.15 v(xcomparator.high)=1.15 v(xcomparator.high_bar)=0
+ v(xcomparator.ramp)=0 v(xcomparator.strobe)=0 v(xcomparator.sense)=1.15 v(xcomparator.ready)=1.15

* SOLVER
* The whole circuit's 2 fF on every node, which the string's inner nodes
* carry too, so that the tap steps as the whole-circuit runs see it. The
* tap carries only picoamperes, hence the tight tolerances. With the whole
* circuit's reltol and vntol the run stopped with a time step too small at
* the comparator's first strobe.
.options method=gear reltol=1e-5 vntol=1e-7 cshunt=2e-15 rshunt=1e12

.control
save v(top) v(vdiv)
tran 10n 45u 0 50n
let run_end = time[length(time) - 1]
if run_end < 45u - 1n
  echo "error: the run ends at $&run_end s, not 45 us"
  quit 1
end

* The step's share at 1.2 us, once the string's own fast modes have gone,
* and the time in which the tap's departure from its DC share falls to 1/e
* of that.
let ratio = v(vdiv)[0] / v(top)[0]
let departure = v(vdiv) - ratio * v(top)
meas tran departure_start find departure at=1.2u
meas tran top_step find v(top) at=1.2u
let step_ratio = ratio + departure_start / (top_step - v(top)[0])
let departure_decayed = departure_start / 2.718281828
meas tran t_decayed when departure=$&departure_decayed cross=1 td=1.2u
let tau_us = (t_decayed - 1.2e-6) * 1e6
echo "tap_ratio = $&ratio"
echo "tap_step_ratio = $&step_ratio"
echo "tap_tau_us = $&tau_us"
.endc
.end
