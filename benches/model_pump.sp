Tayskip pump figures for the loop model, from settled stage levels
.include $ROOT/benches/fixtures.inc

* SOURCES
* The cell is lit and vout held from the operating point, where the stage
* nodes start at the levels that complete transfers give and the wells where
* their selectors hold them, so two periods settle the pump where a start
* from zero took eight.
xcell vin 0 cell_source_lit
xclock clk 0 clock_source

* PUMP CLOCK, CLOCK GENERATOR, DRIVERS AND PUMP
.include $ROOT/benches/pump_block.inc
$STAGE_LEVELS

* DECISION
* 'pump' throughout, or with rest=1 'skip' for the two periods from 4.5 us.
* It falls and rises while clk is low, as the comparator's decision does.
venable enable_open 0 pwl(0 {vdd} 4.2u {vdd} 4.21u {vdd*(1-rest)} 6.2u {vdd*(1-rest)} 6.21u {vdd})
renable enable_open enable 10k

* HELD OUTPUT
* Through 10 Ohm, so the current into the held output follows each packet
* within about 2 ns.
vhold held 0 {level}
rhold vout held 10

* SOLVER
* 1 pS from every node to ground gives the pump's wells a DC path. Without
* it the operating point with the cell lit failed at slow_cold on the kit's
* isolbox junctions. With reltol 1e-3 and steps of at most 4 ns a run took
* a third less time, but one stopped on an isolbox diode at the first
* falling edge, so the whole-circuit settings stay.
.include $ROOT/benches/solver.inc
.options rshunt=1e12
.csparam rested_run={rest}

.control
save v(vout) i(vhold)
let stop = 4.55e-6 + 3e-6 * rested_run
tran 5n $&stop 0 2n
let run_end = time[length(time) - 1]
if run_end < stop - 1n
  echo "error: the run ends at $&run_end s, not $&stop s"
  quit 1
end

* STEADY PERIODS
* The third and fourth periods after the first rising edge at 0.5 us
meas tran vout_held avg v(vout) from=2.5u to=4.5u
meas tran iout avg i(vhold) from=2.5u to=4.5u
meas tran iout_third avg i(vhold) from=2.5u to=3.5u
meas tran iout_fourth avg i(vhold) from=3.5u to=4.5u
let charge = integ(i(vhold))
meas tran charge_a1 find charge at=2.505u
meas tran charge_b1 find charge at=3.005u
meas tran charge_a2 find charge at=3.505u
meas tran charge_b2 find charge at=4.005u
meas tran charge_end find charge at=4.505u
let figures = 0
foreach figure vout_held iout iout_third iout_fourth charge_a1 charge_b1 charge_a2 charge_b2 charge_end
  let figures = figures + (abs($figure) >= 0)
end
if figures < 9
  echo "error: $&figures of 9 measures made"
  quit 1
end
let packet_a = 0.5 * ((charge_b1 - charge_a1) + (charge_b2 - charge_a2))
let packet_b = 0.5 * ((charge_a2 - charge_b1) + (charge_end - charge_b2))
if (packet_a <= 0) | (packet_b <= 0)
  echo "error: no packet reached the held output"
  quit 1
end
let iout_ua = iout * 1e6
let drift_pct = (iout_fourth - iout_third) / iout * 100
echo "vout_held_v = $&vout_held"
echo "iout_ua = $&iout_ua"
echo "drift_pct = $&drift_pct"

* LANDING OF A PACKET
* The charge of branch B's packet after the falling clock edge at 3.005 us,
* as a fraction of all that lands in that half period, every 25 ns.
let step = 0
while step le 20
  let at_time = 3.005e-6 + step * 25e-9
  meas tran charge_at find charge at=$&at_time
  let landed = (charge_at - charge_b1) / (charge_a2 - charge_b1)
  let delay_ns = step * 25
  echo "landed_$&delay_ns = $&landed"
  let step = step + 1
end

* FIRST PACKETS AFTER A REST
* The period from 6.5 us follows two skipped ones.
if rested_run > 0.5
  meas tran charge_a_rested find charge at=6.505u
  meas tran charge_b_rested find charge at=7.005u
  meas tran charge_rested_end find charge at=7.505u
  let rested_a = (charge_b_rested - charge_a_rested) / packet_a
  let rested_b = (charge_rested_end - charge_b_rested) / packet_b
  echo "rested_a = $&rested_a"
  echo "rested_b = $&rested_b"
end
.endc
.end
