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

.include $ROOT/benches/solver.inc
.csparam load_current={iload}
.csparam cell_voltage={vdd}

.control
save v(vout) v(xdut.pclk) i(v.xcell.vcell)

* LENGTH
* The run stops 16 us after vout first reaches 1.155 V, or at 205 us, past
* the 200 us limit, if it never does.
stop when v(vout) > 1.155
tran 5n 205u 0 2n    ; steps of at most 2 ns, as in the regulation bench
let t_reached = time[length(time) - 1]
if t_reached lt 204.9e-6
  let t_end = t_reached + 16e-6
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
