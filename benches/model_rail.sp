Tayskip output rail at rest, its capacitance and quiescent current for the loop model
.include $ROOT/benches/fixtures.inc

* SOURCES
* clk rests low through the clock source's 1 kOhm, so the pump idles as it
* does while the comparator skips periods.
xcell vin 0 cell_source
vclock clock_open 0 0
rclock clock_open clk 1k

* PUMP CLOCK, CLOCK GENERATOR, DRIVERS AND PUMP
.include $ROOT/benches/pump_block.inc
xenable enable 0 enable_held

* DIVIDER
xdivider vout 0 vdiv tsk_divider

* HELD OUTPUT
* 1.15 V from 100 ns, a ramp of 0.1 V over 1 us from 3 us, and 1.25 V from
* 4 us, through 10 Ohm. The rest current is read 2.5 us after the ramp. The ramp's current is the rail's capacitance times
* 100 kV/s, about 20 uA.
vhold held 0 pwl(0 0 100n 1.15 3u 1.15 4u 1.25)
rhold vout held 10

.include $ROOT/benches/solver.inc

.control
save v(vout) i(vhold)
tran 5n 7u 0 5n

meas tran i_rest_low avg i(vhold) from=2.5u to=3u
meas tran i_ramp avg i(vhold) from=3.3u to=3.8u
meas tran i_rest_high avg i(vhold) from=6.5u to=7u
meas tran v_ramp_start find v(vout) at=3.3u
meas tran v_ramp_end find v(vout) at=3.8u

let run_end = time[length(time) - 1]
if run_end < 7u - 1n
  echo "error: the run ends at $&run_end s, not 7 us"
  quit 1
end
let figures = 0
foreach figure i_rest_low i_ramp i_rest_high v_ramp_start v_ramp_end
  let figures = figures + (abs($figure) >= 0)
end
if figures < 5
  echo "error: $&figures of 5 measures made"
  quit 1
end

* FIGURES
* i(vhold) is the current out of the source's positive end, so the current
* into the rail is its negative.
let slope = (v_ramp_end - v_ramp_start) / 0.5e-6
let c_rail_pf = -(i_ramp - 0.5 * (i_rest_low + i_rest_high)) / slope * 1e12
let i_rest_low_na = -i_rest_low * 1e9
let i_rest_high_na = -i_rest_high * 1e9
echo "c_rail_pf = $&c_rail_pf"
echo "i_rest_low_na = $&i_rest_low_na"
echo "i_rest_high_na = $&i_rest_high_na"
.endc
.end
