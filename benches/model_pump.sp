Tayskip pump figures for the loop model, clocked without skipping
.include $ROOT/benches/fixtures.inc

* SOURCES
xcell vin 0 cell_source
xclock clk 0 clock_source

* PUMP CLOCK, CLOCK GENERATOR, DRIVERS AND PUMP
.include $ROOT/benches/pump_block.inc

* HELD OUTPUT
* The two levels bracket the regulated band. 1.15 V until 10.5 us, then
* 1.25 V, through 10 Ohm as in the pump bench. Each level is read over the
* last two periods before it ends. After six periods the first level had
* settled only to 1.7 %.
vhold held 0 pwl(0 0 100n 1.15 10.5u 1.15 10.6u 1.25)
rhold vout held 10

.include $ROOT/benches/solver.inc

.control
save v(vout) i(vhold)
tran 5n 18.5u 0 2n

* MEANS OVER WHOLE PERIODS
meas tran vout_low avg v(vout) from=8.5u to=10.5u
meas tran iout_low avg i(vhold) from=8.5u to=10.5u
meas tran iout_low_before avg i(vhold) from=6.5u to=8.5u
meas tran vout_high avg v(vout) from=16.5u to=18.5u
meas tran iout_high avg i(vhold) from=16.5u to=18.5u
meas tran iout_high_before avg i(vhold) from=14.5u to=16.5u

* LANDING OF A PACKET
* The charge that reaches the held output after the falling clock edge at
* 9.005 us, branch B's packet, as a fraction of all that lands in that half
* period, every 25 ns.
let charge = integ(i(vhold))
meas tran charge_start find charge at=9.005u
meas tran charge_end find charge at=9.505u

* CHECKS
let run_end = time[length(time) - 1]
if run_end < 18.5u - 1n
  echo "error: the run ends at $&run_end s, not 18.5 us"
  quit 1
end
let figures = 0
foreach figure vout_low iout_low iout_low_before vout_high iout_high iout_high_before charge_start charge_end
  let figures = figures + (abs($figure) >= 0)
end
if figures < 8
  echo "error: $&figures of 8 measures made"
  quit 1
end
if charge_end <= charge_start
  echo "error: no charge reached the held output from 9.005 us to 9.505 us"
  quit 1
end

* FIGURES
let iout_low_ua = iout_low * 1e6
let iout_high_ua = iout_high * 1e6
let drift_low_pct = (iout_low - iout_low_before) / iout_low * 100
let drift_high_pct = (iout_high - iout_high_before) / iout_high * 100
echo "vout_low_v = $&vout_low"
echo "vout_high_v = $&vout_high"
echo "iout_low_ua = $&iout_low_ua"
echo "iout_high_ua = $&iout_high_ua"
echo "drift_low_pct = $&drift_low_pct"
echo "drift_high_pct = $&drift_high_pct"
let step = 0
while step le 20
  let at_time = 9.005e-6 + step * 25e-9
  meas tran charge_at find charge at=$&at_time
  let landed = (charge_at - charge_start) / (charge_end - charge_start)
  let delay_ns = step * 25
  echo "landed_$&delay_ns = $&landed"
  let step = step + 1
end
.endc
.end
