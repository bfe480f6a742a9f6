Tayskip pump current into the held output, extracted pump
.include $ROOT/benches/fixtures.inc
.include $ROOT/ip/tsk_clockgen.sp    ; the clock generator and the drivers are sources here, not blocks under test
.include $ROOT/ip/tsk_drivers.sp

* SOURCES
* pclk comes straight from the clock source, behind its 1 kOhm with 10 ns
* edges, since the comparator's gate passes every pulse while the pump runs.
xcell vin 0 cell_source
xclock pclk 0 clock_source

* CLOCK GENERATOR, DRIVERS AND PUMP
xclockgen vin 0 pclk a_odd a_even a_x a_y b_odd b_even b_x b_y tsk_clockgen
xdrivers vin vout 0 a_odd a_even a_x a_y b_odd b_even b_x b_y
+ a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out
+ b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out tsk_drivers
xdut vin vout 0
+ a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out
+ b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out tsk_pump

* HELD OUTPUT
* 1.155 V through 10 Ohm, reached over the first 100 ns, so the operating
* point is taken with every supply at zero, as in the pump bench.
vhold held 0 pwl(0 0 100n 1.155)
rhold vout held 10

.include $ROOT/benches/solver.inc

.control
save v(vout) i(vhold)
tran 5n 10.5u 0 2n

* MEANS OVER WHOLE PERIODS
* A period runs from one rising clock edge to the next, the first at 0.5 us.
* The pump settles in about eight periods; the drift compares the last two
* periods with the two before them.
meas tran iout avg i(vhold) from=8.5u to=10.5u
meas tran iout_before avg i(vhold) from=6.5u to=8.5u
let iout_ua = iout * 1e6
let drift_pct = (iout - iout_before) / iout * 100

* CHECKS
* A window past the run gives a mean of part of it, or zero, without an
* error, so the run must span both windows and both figures must exist.
let run_end = time[length(time) - 1]
if run_end < 10.5u - 1n
  echo "pump_current: the run ends at $&run_end s, not 10.5 us"
  quit 1
end
let figures = 0
foreach figure iout_ua drift_pct
  let figures = figures + (abs($figure) >= 0)
end
if figures < 2
  echo "pump_current: $&figures of 2 figures measured"
  quit 1
end
echo "iout_ua = $&iout_ua"
echo "drift_pct = $&drift_pct"
.endc
.end
