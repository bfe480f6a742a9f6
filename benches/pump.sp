Tayskip pump output resistance, clocked without skipping
.include $ROOT/benches/fixtures.inc

* SOURCES
xcell vin 0 cell_source
xclock clk 0 clock_source

* PUMP CLOCK, CLOCK GENERATOR, DRIVERS AND PUMP
.include $ROOT/benches/pump_block.inc
xenable enable 0 enable_held

* HELD OUTPUT
* 1.155 V until 10.5 us, then 1.0 V, through 10 Ohm so that the current into
* the held output follows each packet within about 2 ns. The output rises over
* the first 100 ns, so the operating point is taken with every supply at zero.
* Held at 1.155 V from the start, it powered the level shifters while vin was
* dark, and at slow_cold the operating point failed. The pump then needs
* eight clock periods to settle at the first level and seven after the step.
vhold held 0 pwl(0 0 100n 1.155 10.5u 1.155 10.6u 1.0)
rhold vout held 10

.include $ROOT/benches/solver.inc
.csparam cell_voltage={vdd}

.control
save v(vout) i(vhold) i(v.xcell.vcell)

* Steps of at most 2 ns, as in the regulation bench
tran 5n 19.5u 0 2n

* MEANS OVER WHOLE PERIODS
* A period runs from one rising clock edge to the next, and the first edge is
* at 0.5 us. Each drift figure compares a window with the two periods before
* it, a check that the pump had settled.
meas tran vout_high avg v(vout) from=8.5u to=10.5u
meas tran iout_high avg i(vhold) from=8.5u to=10.5u
meas tran iout_high_before avg i(vhold) from=6.5u to=8.5u
meas tran icell_high avg i(v.xcell.vcell) from=8.5u to=10.5u
meas tran vout_low avg v(vout) from=17.5u to=19.5u
meas tran iout_low avg i(vhold) from=17.5u to=19.5u
meas tran iout_low_before avg i(vhold) from=15.5u to=17.5u
meas tran icell_low avg i(v.xcell.vcell) from=17.5u to=19.5u

* FIGURES
* The output resistance and the open-circuit voltage use the mean of vout,
* which sits about 0.1 mV above the held level through the 10 Ohm.
let iout_1155_ua = iout_high * 1e6
let iout_1000_ua = iout_low * 1e6
let pin_1155_uw = -cell_voltage * icell_high * 1e6
let pin_1000_uw = -cell_voltage * icell_low * 1e6
let rout_kohm = (vout_high - vout_low) / (iout_low - iout_high) / 1e3
let voc_v = vout_high + iout_high * rout_kohm * 1e3
let drift_1155_pct = (iout_high - iout_high_before) / iout_high * 100
let drift_1000_pct = (iout_low - iout_low_before) / iout_low * 100

* PACKET TIMING
* The time after the falling clock edge at 9.005 us by which half of the
* charge of that half period, branch B's packet, has reached the held output.
* The 10 Ohm and 200 pF delay it by about 2 ns.
let charge = integ(i(vhold))
meas tran charge_start find charge at=9.005u
meas tran charge_end find charge at=9.505u
let charge_half = (charge_start + charge_end) / 2
meas tran t_half when charge=$&charge_half cross=1 td=9.005u
let packet_b_ns = (t_half - 9.005e-6) * 1e9

* CHECKS
* A window that reaches past the run gives the mean of the part inside it, or
* zero, without an error. A failed measure or let leaves no vector, and
* ngspice goes on. So the run must span every window, and every figure must
* exist before any is printed.
let run_start = time[0]
let run_end = time[length(time) - 1]
if run_start > 6.5u | run_end < 19.5u
  echo "pump: the run spans $&run_start s to $&run_end s, not 6.5 us to 19.5 us"
  quit 1
end
let figures = 0
foreach figure iout_1155_ua iout_1000_ua pin_1155_uw pin_1000_uw rout_kohm voc_v drift_1155_pct drift_1000_pct packet_b_ns
  let figures = figures + (abs($figure) >= 0)
end
if figures < 9
  echo "pump: $&figures of 9 figures measured"
  quit 1
end
if charge_end <= charge_start
  echo "pump: no charge reached the held output from 9.005 us to 9.505 us"
  quit 1
end
* A current that still moves by more than 0.5 % between the two windows has
* not settled, and its figures would read the settling.
if (abs(drift_1155_pct) > 0.5) | (abs(drift_1000_pct) > 0.5)
  echo "error: the pump has not settled, drift $&drift_1155_pct % and $&drift_1000_pct %"
  quit 1
end
echo "iout_1155_ua = $&iout_1155_ua"
echo "iout_1000_ua = $&iout_1000_ua"
echo "pin_1155_uw = $&pin_1155_uw"
echo "pin_1000_uw = $&pin_1000_uw"
echo "rout_kohm = $&rout_kohm"
echo "voc_v = $&voc_v"
echo "drift_1155_pct = $&drift_1155_pct"
echo "drift_1000_pct = $&drift_1000_pct"
echo "packet_b_ns = $&packet_b_ns"
.endc
.end
