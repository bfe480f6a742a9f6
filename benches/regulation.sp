Tayskip regulation from a started rail
.include $ROOT/build/ip/tayskip.spice
.include $ROOT/benches/fixtures.inc

* CONVERTER AND ITS BENCH
xcell vin 0 cell_source
xclock clk 0 clock_source start=40.5u
xreference vref 0 reference_source
xdut vin vout 0 clk vref tayskip
xload vout 0 load_sink

* SETTLED START
* vout is held at 1.19 V through 1 kOhm and the clock rests for 40 us before
* its first rising edge. The divider's tap comes up about 5 % low from the fast
* rise of vout, because the unpowered input pair loads it, and settles with the
* tap's time constant of about 16 us. Released at 2 us with the clock running,
* the tap still held the threshold about 30 mV high at 10 us, and the mean over
* the window read 20 mV high at tt, 0.55 V and 4 uA.
xprecharge vout 0 output_precharge level=1.19 hold=40u

.include $ROOT/benches/solver.inc
.options interp
.csparam load_current={iload}
.csparam cell_voltage={vdd}

.control
* Steps of at most 2 ns, at rest too. With 3 to 10 ns a run at tt stopped
* with a time step too small at a clock edge within 4 us.
tran 5n 80u 40u 2n
meas tran start_peak_v max v(vout) from=40u to=50u
echo "start_peak_v = $&start_peak_v"
let power_in = -cell_voltage * i(v.xcell.vcell)
let power_out = load_current * v(vout)
set wr_singlescale
set wr_vecnames
wrdata regulation.txt v(vout) v(xdut.pclk) power_in power_out
write oxide.raw
.endc
.end
