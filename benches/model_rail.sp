Tayskip output rail at rest and the divider's tap for the loop model
.include $ROOT/benches/fixtures.inc

* SOURCES
* The cell is lit and clk rests low through the clock source's 1 kOhm, so
* the pump idles as it does while the comparator skips periods.
xcell vin 0 cell_source_lit
vclock clock_open 0 0
rclock clock_open clk 1k
xreference vref 0 reference_source

* PUMP CLOCK, CLOCK GENERATOR, DRIVERS AND PUMP
.include $ROOT/benches/pump_block.inc
xenable enable 0 enable_held
$STAGE_LEVELS

* DIVIDER AND COMPARATOR
* The divider has a held top of its own, so that its current can be told
* from the pump's and drivers' rest current. The comparator loads the tap at
* rest from a third held rail, which keeps its supply current out of both.
xdivider top 0 vdiv tsk_divider
xcomparator vin comparator_rail 0 clk vref vdiv comparator_pclk tsk_comparator
.ic v(xcomparator.above)=0 v(xcomparator.below)=1.15 v(xcomparator.out_div)=1.15
+ v(xcomparator.out_ref)=1.15 v(xcomparator.high)=1.15 v(xcomparator.high_bar)=0
+ v(xcomparator.ramp)=0 v(xcomparator.strobe)=0 v(xcomparator.sense)=1.15 v(xcomparator.ready)=1.15

* HELD RAILS
* 1.15 V from the operating point, a ramp of 0.1 V over 1 us from 3 us, and
* 1.25 V from 4 us, each through 10 Ohm. The ramp's current is the rail's
* capacitance times 100 kV/s, about 20 uA.
vhold held 0 pwl(0 1.15 3u 1.15 4u 1.25)
rhold vout held 10
vtop top_held 0 pwl(0 1.15 3u 1.15 4u 1.25)
rtop top_held top 10
vcomparator comparator_held 0 pwl(0 1.15 3u 1.15 4u 1.25)
rcomparator comparator_held comparator_rail 10

* SOLVER
* As in the pump's deck, whose operating point this shares.
.include $ROOT/benches/solver.inc
.options rshunt=1e12

.control
save v(vout) v(top) v(vdiv) i(vhold) i(vtop)
tran 20n 45u 0 20n
let run_end = time[length(time) - 1]
if run_end < 45u - 1n
  echo "error: the run ends at $&run_end s, not 45 us"
  quit 1
end

* RAIL
* i(vhold) is the current out of the source's positive end, so the current
* into the rail is its negative. The rest current holds the divider's.
let rail = i(vhold) + i(vtop)
meas tran i_rest_low avg rail from=2.5u to=3u
meas tran i_ramp avg rail from=3.3u to=3.8u
meas tran i_rest_high avg rail from=44u to=45u
meas tran i_divider avg i(vtop) from=2.5u to=3u
meas tran v_ramp_start find v(vout) at=3.3u
meas tran v_ramp_end find v(vout) at=3.8u

* TAP
* The tap's share of the ramp at 4.2 us, against its DC share from the
* operating point, and the time in which that departure falls to 1/e.
let ratio = v(vdiv)[0] / v(top)[0]
let departure = v(vdiv) - ratio * v(top)
meas tran departure_start find departure at=4.2u
meas tran top_start find v(top) at=4.2u

let figures = 0
foreach figure i_rest_low i_ramp i_rest_high i_divider v_ramp_start v_ramp_end departure_start top_start
  let figures = figures + (abs($figure) >= 0)
end
if figures < 8
  echo "error: $&figures of 8 measures made"
  quit 1
end
let departure_decayed = departure_start / 2.718281828
meas tran t_decayed when departure=$&departure_decayed cross=1 td=4.2u

* FIGURES
let slope = (v_ramp_end - v_ramp_start) / 0.5e-6
let c_rail_pf = -(i_ramp - 0.5 * (i_rest_low + i_rest_high)) / slope * 1e12
let i_rest_low_na = -i_rest_low * 1e9
let i_rest_high_na = -i_rest_high * 1e9
let i_divider_na = -i_divider * 1e9
let step_ratio = ratio + departure_start / (top_start - v(top)[0])
let tau_us = (t_decayed - 4.2e-6) * 1e6
echo "c_rail_pf = $&c_rail_pf"
echo "i_rest_low_na = $&i_rest_low_na"
echo "i_rest_high_na = $&i_rest_high_na"
echo "i_divider_na = $&i_divider_na"
echo "tap_ratio = $&ratio"
echo "tap_step_ratio = $&step_ratio"
echo "tap_tau_us = $&tau_us"
.endc
.end
