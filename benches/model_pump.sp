Tayskip pump figures for the loop model, from settled stage levels
.include $ROOT/benches/fixtures.inc

* SOURCES
* The cell is lit and vout held from the operating point, where the stage
* nodes start at the levels that complete transfers give and the wells where
* their selectors hold them, so two periods settle the pump where a start
* from zero took eight.
xcell vin 0 cell_source_lit
xclock clk 0 clock_source start=0.1u

* PERIODS
* The clock's first rising edge is at 0.1 us. settle periods pass before the
* two that are read, which begin at first. model/blocks.py gives settle, the
* held level and rest.
.param first={0.1u + settle * 1u}

* PUMP CLOCK, CLOCK GENERATOR, DRIVERS AND PUMP
.include $ROOT/benches/pump_block.inc
$STAGE_LEVELS

* DECISION
* 'pump' throughout, or with rest=1 'skip' for the two periods after the two
* that are read. It falls and rises while clk is low, as the comparator's
* decision does.
venable enable_open 0 pwl(0 {vdd} {first + 1.7u} {vdd} {first + 1.71u} {vdd*(1-rest)}
+ {first + 3.7u} {vdd*(1-rest)} {first + 3.71u} {vdd})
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
.csparam t_first={first}

.control
save v(vout) i(vhold)
let stop = t_first + 2.05e-6 + 3e-6 * rested_run
tran 5n $&stop 0 2n
let run_end = time[length(time) - 1]
if run_end < stop - 1n
  echo "error: the run ends at $&run_end s, not $&stop s"
  quit 1
end

* STEADY PERIODS
let t_second = t_first + 1e-6
let t_end = t_first + 2e-6
let t_a1 = t_first + 5e-9
let t_b1 = t_first + 0.505e-6
let t_a2 = t_first + 1.005e-6
let t_b2 = t_first + 1.505e-6
let t_a3 = t_first + 2.005e-6
meas tran vout_held avg v(vout) from=$&t_first to=$&t_end
meas tran iout avg i(vhold) from=$&t_first to=$&t_end
meas tran iout_first avg i(vhold) from=$&t_first to=$&t_second
meas tran iout_second avg i(vhold) from=$&t_second to=$&t_end
let charge = integ(i(vhold))
meas tran charge_a1 find charge at=$&t_a1
meas tran charge_b1 find charge at=$&t_b1
meas tran charge_a2 find charge at=$&t_a2
meas tran charge_b2 find charge at=$&t_b2
meas tran charge_end find charge at=$&t_a3
let figures = 0
foreach figure vout_held iout iout_first iout_second charge_a1 charge_b1 charge_a2 charge_b2 charge_end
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
let drift_pct = (iout_second - iout_first) / iout * 100
echo "vout_held_v = $&vout_held"
echo "iout_ua = $&iout_ua"
echo "drift_pct = $&drift_pct"

* LANDING OF A PACKET
* The charge of branch B's packet after the first read period's falling
* clock edge, as a fraction of all that lands in that half period, every
* 25 ns.
let step = 0
while step le 20
  let at_time = t_b1 + step * 25e-9
  meas tran charge_at find charge at=$&at_time
  let landed = (charge_at - charge_b1) / (charge_a2 - charge_b1)
  let delay_ns = step * 25
  echo "landed_$&delay_ns = $&landed"
  let step = step + 1
end

* FIRST PACKETS AFTER A REST
* The fifth period from first follows two skipped ones.
if rested_run > 0.5
  let t_rested = t_first + 4.005e-6
  let t_rested_b = t_first + 4.505e-6
  let t_rested_end = t_first + 5.005e-6
  meas tran charge_a_rested find charge at=$&t_rested
  meas tran charge_b_rested find charge at=$&t_rested_b
  meas tran charge_rested_end find charge at=$&t_rested_end
  let rested_a = (charge_b_rested - charge_a_rested) / packet_a
  let rested_b = (charge_rested_end - charge_b_rested) / packet_b
  echo "rested_a = $&rested_a"
  echo "rested_b = $&rested_b"
end
.endc
.end
