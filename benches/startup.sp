Tayskip start-up from zero output
.include $ROOT/build/ip/tayskip.spice
.include $ROOT/benches/fixtures.inc

* CONVERTER AND ITS BENCH
xcell vin 0 cell_source
xclock clk 0 clock_source
xreference vref 0 reference_source
xdut vin vout 0 clk vref tayskip
xload vout 0 load_sink

* START
* From zero output by default; the make target startup-forced starts from
* 0.3 V. The latch starts in its 'above' state as far as the rail allows.
.param start_rail=0
.ic v(vout)={start_rail} v(xdut.xcomparator.above)={start_rail} v(xdut.xcomparator.below)=0

* SOLVER
* As in the regulation bench, with every time step kept.
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=1 rshunt=1e13 cshunt=2e-15
.csparam load_current={iload}
.csparam cell_voltage={vdd}

.control
save v(vout) v(xdut.pclk) i(v.xcell.vcell)

* LENGTH
* The run stops 20 us after vout first reaches 1.155 V, or at 100 us if it
* never does. A whole-circuit microsecond costs about 13 s of one thread.
stop when v(vout) > 1.155
tran 5n 100u 0 2n
let t_reached = time[length(time) - 1]
if t_reached lt 99.9e-6
  let t_end = t_reached + 20e-6
  delete all
  stop when time > $&t_end
  resume
end
let power_in = -cell_voltage * i(v.xcell.vcell)
let power_out = load_current * v(vout)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(xdut.pclk) power_in power_out
.endc
.end
