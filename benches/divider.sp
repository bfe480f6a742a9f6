divider bench
.include $ROOT/benches/fixtures.inc

* SUPPLIES
* The divider has a source of its own, so the comparator's supply current
* stays out of the resistance figure. The comparator's rail rises with the
* cell after the operating point: powered at the operating point, its latches
* stopped it at slow_cold, and ngspice then reports a transient solution.
vdivider rail 0 {vrail}
vcomparator vout 0 pwl(0 0 1u {vrail})
xcell vin 0 cell_source
xclock clk 0 clock_source
xreference vref 0 reference_source

* DIVIDER AND ITS LOAD
xdivider rail 0 vdiv tsk_divider
xcomparator vin vout 0 clk vref vdiv pclk tsk_comparator

* SOLVER
* As in the whole-circuit benches. With ngspice's defaults the transient
* stopped at fast_hot with a time step too small as the comparator decided.
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=1 rshunt=1e13 cshunt=2e-15

.control
save v(rail) v(vdiv) i(vdivider)

* DC FIGURES
* The unpowered comparator's gate draws no DC current, so the operating point
* gives the divider's own resistance and ratio.
op
let r_mohm = -v(rail) / i(vdivider) / 1e6
let ratio = v(vdiv) / v(rail)
echo "r_mohm = $&r_mohm"
echo "ratio = $&ratio"

* KICKBACK
* Peak-to-peak of vdiv over the last five clock periods
tran 2n 10u 5u 2n
let kickback_mv = (vecmax(v(vdiv)) - vecmin(v(vdiv))) * 1e3
echo "kickback_mv = $&kickback_mv"
.endc
.end
