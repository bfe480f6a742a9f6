Tayskip regulation from a settled rail
.include $ROOT/build/ip/tayskip_metered.spice
.include $ROOT/benches/fixtures.inc

* CONVERTER AND ITS BENCH
* The top level carries a zero-volt meter in each block's supply pins.
xcell vin 0 cell_source_lit
xclock clk 0 clock_source start=1u
xreference vref 0 reference_source
xdut vin vout 0 clk vref tayskip_metered
xload vout 0 load_sink

* SETTLED START
* vout is held at hold_level, which model/bench.py sets, from the operating
* point until the first rising clock edge, so the divider's tap starts at
* its DC share of vout. Raised from zero instead, vout came up with the tap
* about 5 % low.
xhold vout 0 output_hold level={hold_level} hold=1u

* PUMP AT ITS OPERATING LEVELS
* Each stage node starts where complete transfers leave it at the end of clk
* low: branch A has charged node 1 from vin and shared node 2 with node 3,
* branch B node 1 with node 2 and node 3 with vout. Each p-well starts at the
* lower terminal of its switch and each deep n-well at the higher, where
* their selectors hold them. Started from the operating point's levels
* instead, the pump gave little for several periods and vout sagged 80 mV at
* slow_cold, and the deep n-wells, which only leakage ties to anything while
* their switches' terminals are equal, took microseconds to return.
$PUMP_LEVELS

* COMPARATOR AT REST
* The latch at 'below' and the StrongARM reset, as in the comparator's
* offset bench, for an operating point that nothing else decides.
.ic v(xdut.xcomparator.above)=0 v(xdut.xcomparator.below)={hold_level}
+ v(xdut.xcomparator.out_div)={hold_level} v(xdut.xcomparator.out_ref)={hold_level}
+ v(xdut.xcomparator.high)={hold_level} v(xdut.xcomparator.high_bar)=0 v(xdut.xcomparator.ramp)=0
+ v(xdut.xcomparator.strobe)=0 v(xdut.xcomparator.sense)={hold_level} v(xdut.xcomparator.ready)={hold_level}

* METERS
* The energy nodes start from zero. The operating point would put them at
* each block's current times the 1 TOhm of rshunt.
.ic v(xdut.energy_xclockgen_vin)=0 v(xdut.energy_xdrivers_vin)=0 v(xdut.energy_xcomparator_vin)=0
+ v(xdut.energy_xpump_vin)=0 v(xdut.energy_xdrivers_vout)=0 v(xdut.energy_xcomparator_vout)=0
+ v(xdut.energy_xdivider_vout)=0 v(xdut.energy_xpump_vout)=0

* SOLVER
* 1 pS from every node to ground gives the pump's wells a DC path. Without
* it the operating point with the cell lit and vout held failed at slow_cold
* on the kit's isolbox junctions.
.include $ROOT/benches/solver.inc
.options interp rshunt=1e12
.csparam load_current={iload}
.csparam cell_voltage={vdd}

* LENGTH
* Without load a burst comes every 13 us at 0.65 V, so the window from 7.5 us
* needs 32 us to hold two burst starts. At 0.5 V they come every 6 to 7 us,
* and at 4 uA every 2 to 3 us.
* ngspice may end its saved data a step short, so each run goes 1 us past
* the 28.5 us to which the oxide figures are read.
.param run_length={(iload < 1e-6) && (vdd > 0.6) ? 39.5e-6 : 29.5e-6}
.csparam run_end={run_length}

.control
tran 5n $&run_end 0 2n
meas tran start_peak_v max v(vout) from=1u to=7.5u
echo "start_peak_v = $&start_peak_v"
let power_in = -cell_voltage * i(v.xcell.vcell)
let power_out = load_current * v(vout)
set wr_singlescale
set wr_vecnames
wrdata regulation.txt v(vout) v(xdut.pclk) power_in power_out v(xdut.vdiv)
+ v(xdut.energy_xclockgen_vin) v(xdut.energy_xdrivers_vin) v(xdut.energy_xcomparator_vin)
+ v(xdut.energy_xpump_vin) v(xdut.energy_xdrivers_vout) v(xdut.energy_xcomparator_vout)
+ v(xdut.energy_xdivider_vout) v(xdut.energy_xpump_vout)
write oxide.raw
.endc
.end
