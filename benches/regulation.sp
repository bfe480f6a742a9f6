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

* SOLVER
* Steps of at most 2 ns, gear and reltol 1e-4; with longer steps the runs
* stopped with a time step too small. An abstol of 100 pA lets a latch
* regenerate without driving the step to zero. With trtol 1, vntol 10 uV and
* 2 fF on every node, the settings of the comparator bench, a run at tt no
* longer stops at a strobe after 43 us. rshunt of 10 TOhm, about 30 pA over
* the whole netlist, ties the nodes that only leakage holds.
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=1 rshunt=1e13 cshunt=2e-15 interp
.csparam load_current={iload}
.csparam cell_voltage={vdd}

.control
tran 5n 60u 10u 2n
let power_in = -cell_voltage * i(v.xcell.vcell)
let power_out = load_current * v(vout)
set wr_singlescale
set wr_vecnames
wrdata regulation.txt v(vout) v(xdut.pclk) power_in power_out
write oxide.raw
.endc
.end
