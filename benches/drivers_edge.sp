Tayskip main drivers' plate edges, fed by the clock generator and loaded by the pump
.include $ROOT/benches/fixtures.inc
.include $ROOT/ip/tsk_clockgen.sp    ; the clock generator is the source of the phases here, not a block under test
.include $ROOT/ip/tsk_pump.sp    ; the pump is the load

* SOURCES
xcell vin 0 cell_source
xclock pclk 0 clock_source

* CLOCK GENERATOR, DRIVERS AND PUMP
xclockgen vin 0 pclk a_odd a_even a_x a_y b_odd b_even b_x b_y tsk_clockgen
xdut vin vout 0 a_odd a_even a_x a_y b_odd b_even b_x b_y
+ a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out
+ b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out tsk_drivers
xpump vin vout 0
+ a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out
+ b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out tsk_pump

* HELD OUTPUT
* The level shifters run from vout, so it is held at the bottom of the band.
* It rises over the first 100 ns, so that the operating point is taken with
* every supply at zero.
vhold held 0 pwl(0 0 100n 1.155)
rhold vout held 10

.include $ROOT/benches/solver.inc

.control
save v(vin) v(vout) v(a_odd) v(a_even) v(b_odd) v(b_even)
+ v(a_main_odd) v(a_main_even) v(b_main_odd) v(b_main_even)
+ v(xdut.xbranch_a.xboost_x.shifted) v(xdut.xbranch_a.xboost_x.shifted_bar)
+ v(xdut.xbranch_a.xboost_y.shifted) v(xdut.xbranch_a.xboost_y.shifted_bar)
+ v(xdut.xbranch_b.xboost_x.shifted) v(xdut.xbranch_b.xboost_x.shifted_bar)
+ v(xdut.xbranch_b.xboost_y.shifted) v(xdut.xbranch_b.xboost_y.shifted_bar)
+ v(xdut.xbranch_a.xboost_x.set_gate) v(xdut.xbranch_a.xboost_x.reset_gate)
+ v(xdut.xbranch_a.xboost_y.set_gate) v(xdut.xbranch_a.xboost_y.reset_gate)
+ v(xdut.xbranch_b.xboost_x.set_gate) v(xdut.xbranch_b.xboost_x.reset_gate)
+ v(xdut.xbranch_b.xboost_y.set_gate) v(xdut.xbranch_b.xboost_y.reset_gate)

* Steps of at most 1 ns. At 0.1 ns the edges at tt and fast_hot moved by
* less than 3 %.
tran 1n 5.6u 0 1n

* JUDGED PERIOD
* From the rising clock edge at 4.5 us. By then the cell and the pump have
* settled, and the edges move by less than 0.05 ns from one period to the
* next. The run goes on to 5.6 us for the plates that follow the last phases.
let run_end = time[length(time) - 1]
if run_end < 5.6u - 1n
  echo "drivers_edge: the run stopped at $&run_end s"
  quit 1
end
meas tran vin_level avg v(vin) from=4.5u to=5.5u
let low = 0.1 * vin_level
let half = 0.5 * vin_level
let high = 0.9 * vin_level

* PHASES
* The time each phase crosses half of vin in the judged period, each way
meas tran a_odd_rise when v(a_odd)=$&half rise=1 from=4.5u to=5.5u
meas tran a_odd_fall when v(a_odd)=$&half fall=1 from=4.5u to=5.5u
meas tran b_odd_rise when v(b_odd)=$&half rise=1 from=4.5u to=5.5u
meas tran b_odd_fall when v(b_odd)=$&half fall=1 from=4.5u to=5.5u
meas tran a_even_rise when v(a_even)=$&half rise=1 from=4.5u to=5.5u
meas tran a_even_fall when v(a_even)=$&half fall=1 from=4.5u to=5.5u
meas tran b_even_rise when v(b_even)=$&half rise=1 from=4.5u to=5.5u
meas tran b_even_fall when v(b_even)=$&half fall=1 from=4.5u to=5.5u

* PLATE EDGES
* A plate's edge is its first crossing of half of vin after its phase's, the
* same way. It runs from the last crossing of 10 % of vin before that to the
* first of 90 % after it, or from 90 % to 10 % on a falling edge. A plate that
* sags or bumps through a level between edges, as a boost opens a transfer,
* then starts no edge.
meas tran a_odd_up when v(a_main_odd)=$&half rise=1 td=$&a_odd_rise
meas tran a_odd_up_start when v(a_main_odd)=$&low rise=last from=4.5u to=$&a_odd_up
meas tran a_odd_up_end when v(a_main_odd)=$&high rise=1 td=$&a_odd_up
meas tran a_odd_down when v(a_main_odd)=$&half fall=1 td=$&a_odd_fall
meas tran a_odd_down_start when v(a_main_odd)=$&high fall=last from=4.5u to=$&a_odd_down
meas tran a_odd_down_end when v(a_main_odd)=$&low fall=1 td=$&a_odd_down
meas tran b_odd_up when v(b_main_odd)=$&half rise=1 td=$&b_odd_rise
meas tran b_odd_up_start when v(b_main_odd)=$&low rise=last from=4.5u to=$&b_odd_up
meas tran b_odd_up_end when v(b_main_odd)=$&high rise=1 td=$&b_odd_up
meas tran b_odd_down when v(b_main_odd)=$&half fall=1 td=$&b_odd_fall
meas tran b_odd_down_start when v(b_main_odd)=$&high fall=last from=4.5u to=$&b_odd_down
meas tran b_odd_down_end when v(b_main_odd)=$&low fall=1 td=$&b_odd_down
meas tran a_even_up when v(a_main_even)=$&half rise=1 td=$&a_even_rise
meas tran a_even_up_start when v(a_main_even)=$&low rise=last from=4.5u to=$&a_even_up
meas tran a_even_up_end when v(a_main_even)=$&high rise=1 td=$&a_even_up
meas tran a_even_down when v(a_main_even)=$&half fall=1 td=$&a_even_fall
meas tran a_even_down_start when v(a_main_even)=$&high fall=last from=4.5u to=$&a_even_down
meas tran a_even_down_end when v(a_main_even)=$&low fall=1 td=$&a_even_down
meas tran b_even_up when v(b_main_even)=$&half rise=1 td=$&b_even_rise
meas tran b_even_up_start when v(b_main_even)=$&low rise=last from=4.5u to=$&b_even_up
meas tran b_even_up_end when v(b_main_even)=$&high rise=1 td=$&b_even_up
meas tran b_even_down when v(b_main_even)=$&half fall=1 td=$&b_even_fall
meas tran b_even_down_start when v(b_main_even)=$&high fall=last from=4.5u to=$&b_even_down
meas tran b_even_down_end when v(b_main_even)=$&low fall=1 td=$&b_even_down

let a_odd_plate_rise = a_odd_up_end - a_odd_up_start
let a_odd_plate_fall = a_odd_down_end - a_odd_down_start
let b_odd_plate_rise = b_odd_up_end - b_odd_up_start
let b_odd_plate_fall = b_odd_down_end - b_odd_down_start
let a_even_plate_rise = a_even_up_end - a_even_up_start
let a_even_plate_fall = a_even_down_end - a_even_down_start
let b_even_plate_rise = b_even_up_end - b_even_up_start
let b_even_plate_fall = b_even_down_end - b_even_down_start

* CHECKS
* A failed measure leaves no vector, and ngspice goes on, so every edge must
* exist before any is printed.
let edges = 0
foreach edge a_odd_plate_rise a_odd_plate_fall b_odd_plate_rise b_odd_plate_fall a_even_plate_rise a_even_plate_fall b_even_plate_rise b_even_plate_fall
  let edges = edges + (abs($edge) >= 0)
end
if edges < 8
  echo "drivers_edge: $&edges of 8 plate edges measured"
  quit 1
end

* FIGURES
* Each edge is printed, so the slowest of each plate is judged.
foreach edge a_odd_plate_rise a_odd_plate_fall b_odd_plate_rise b_odd_plate_fall
  let edge_ns = $edge * 1e9
  echo "odd_edge_ns = $&edge_ns"
end
foreach edge a_even_plate_rise a_even_plate_fall b_even_plate_rise b_even_plate_fall
  let edge_ns = $edge * 1e9
  echo "even_edge_ns = $&edge_ns"
end

* LEVEL SHIFTERS
* How far the weakly held nodes pass their rails in the judged period:
* shifted and shifted_bar against vss and vout, the NAND outputs against vss
* and vin. Positive is outside the rail. A failed measure keeps the value it
* had, so each starts from a value that no node reaches.
foreach node v(xdut.xbranch_a.xboost_x.shifted) v(xdut.xbranch_a.xboost_x.shifted_bar) v(xdut.xbranch_a.xboost_y.shifted) v(xdut.xbranch_a.xboost_y.shifted_bar) v(xdut.xbranch_b.xboost_x.shifted) v(xdut.xbranch_b.xboost_x.shifted_bar) v(xdut.xbranch_b.xboost_y.shifted) v(xdut.xbranch_b.xboost_y.shifted_bar)
  let above = $node - v(vout)
  let highest = 1e3
  let lowest = 1e3
  meas tran highest max above from=4.5u to=5.5u
  meas tran lowest min $node from=4.5u to=5.5u
  if highest >= 1e3 | lowest >= 1e3
    echo "drivers_edge: $node was not measured"
    quit 1
  end
  let above_mv = highest * 1e3
  let below_mv = -lowest * 1e3
  echo "shifted_above_vout_mv = $&above_mv"
  echo "shifted_below_vss_mv = $&below_mv"
end
foreach node v(xdut.xbranch_a.xboost_x.set_gate) v(xdut.xbranch_a.xboost_x.reset_gate) v(xdut.xbranch_a.xboost_y.set_gate) v(xdut.xbranch_a.xboost_y.reset_gate) v(xdut.xbranch_b.xboost_x.set_gate) v(xdut.xbranch_b.xboost_x.reset_gate) v(xdut.xbranch_b.xboost_y.set_gate) v(xdut.xbranch_b.xboost_y.reset_gate)
  let above = $node - v(vin)
  let highest = 1e3
  let lowest = 1e3
  meas tran highest max above from=4.5u to=5.5u
  meas tran lowest min $node from=4.5u to=5.5u
  if highest >= 1e3 | lowest >= 1e3
    echo "drivers_edge: $node was not measured"
    quit 1
  end
  let above_mv = highest * 1e3
  let below_mv = -lowest * 1e3
  echo "gate_above_vin_mv = $&above_mv"
  echo "gate_below_vss_mv = $&below_mv"
end
.endc
.end
