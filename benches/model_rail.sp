Tayskip output rail at rest for the loop model
.include $ROOT/benches/fixtures.inc

* SOURCES
* The cell is lit and clk rests low through the clock source's 1 kOhm, so
* the pump idles as it does while the comparator skips periods.
xcell vin 0 cell_source_lit
vclock clock_open 0 0
rclock clock_open clk 1k

* PUMP CLOCK, CLOCK GENERATOR, DRIVERS AND PUMP
.include $ROOT/benches/pump_block.inc
xenable enable 0 enable_held
$STAGE_LEVELS

* DIVIDER
* The divider has a held top of its own, so that its current can be told
* from the pump's and drivers' rest current.
xdivider top 0 vdiv tsk_divider

* HELD RAILS
* 1.15 V from the operating point, a ramp of 0.1 V over 1 us from 1.5 us,
* and 1.25 V from 2.5 us, each through 10 Ohm. The ramp's current is the rail's
* capacitance times 100 kV/s, about 20 uA.
vhold held 0 pwl(0 1.15 1.5u 1.15 2.5u 1.25)
rhold vout held 10
vtop top_held 0 pwl(0 1.15 1.5u 1.15 2.5u 1.25)
rtop top_held top 10

* SOLVER
* As in the pump's deck, whose operating point this shares.
.include $ROOT/benches/solver.inc
.options rshunt=1e12

.control
save v(vout) i(vhold) i(vtop)
tran 5n 5u 0 5n
let run_end = time[length(time) - 1]
if run_end < 5u - 1n
  echo "error: the run ends at $&run_end s, not 5 us"
  quit 1
end

* i(vhold) is the current out of the source's positive end, so the current
* into the rail is its negative. The rest current holds the divider's.
let rail = i(vhold) + i(vtop)
meas tran i_rest_low avg rail from=1u to=1.5u
meas tran i_ramp avg rail from=1.8u to=2.3u
meas tran i_rest_high avg rail from=4.5u to=5u
meas tran i_divider avg i(vtop) from=1u to=1.5u
meas tran v_ramp_start find v(vout) at=1.8u
meas tran v_ramp_end find v(vout) at=2.3u
let figures = 0
foreach figure i_rest_low i_ramp i_rest_high i_divider v_ramp_start v_ramp_end
  let figures = figures + (abs($figure) >= 0)
end
if figures < 6
  echo "error: $&figures of 6 measures made"
  quit 1
end

let slope = (v_ramp_end - v_ramp_start) / 0.5e-6
let c_rail_pf = -(i_ramp - 0.5 * (i_rest_low + i_rest_high)) / slope * 1e12
let i_rest_low_na = -i_rest_low * 1e9
let i_rest_high_na = -i_rest_high * 1e9
let i_divider_na = -i_divider * 1e9
echo "c_rail_pf = $&c_rail_pf"
echo "i_rest_low_na = $&i_rest_low_na"
echo "i_rest_high_na = $&i_rest_high_na"
echo "i_divider_na = $&i_divider_na"
.endc
.end
