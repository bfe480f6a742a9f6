Tayskip regulation from a started rail
.include $ROOT/build/ip/tayskip.spice
.include $ROOT/benches/fixtures.inc

* CONVERTER AND ITS BENCH
xcell vin 0 cell_source
xclock clk 0 clock_source
xreference vref 0 reference_source
xdut vin vout 0 clk vref tayskip
xload vout 0 load_sink

* START AT REGULATION
* Just above the threshold, so that even with no load the first burst comes
* early and the window holds two of them.
xprecharge vout 0 output_precharge level=1.18

.include $ROOT/benches/solver.inc
.options interp
.csparam load_current={iload}
.csparam cell_voltage={vdd}

.control
* Steps of at most 2 ns. With 3 to 10 ns a run at tt stopped with a time
* step too small at a clock edge within 4 us.
tran 5n 60u 2.5u 2n
meas tran start_peak_v max v(vout) from=2.5u to=10u
let power_in = -cell_voltage * i(v.xcell.vcell)
let power_out = load_current * v(vout)
set wr_singlescale
set wr_vecnames
wrdata regulation.txt v(vout) v(xdut.pclk) power_in power_out
write oxide.raw
.endc
.end
