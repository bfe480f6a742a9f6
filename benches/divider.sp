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
save v(rail) v(vdiv) i(vdivider) v(vout) v(xcomparator.strobe)

* DC FIGURES
* The unpowered comparator's gate draws no DC current, so the operating point
* gives the divider's own resistance and ratio.
op
let r_mohm = -v(rail) / i(vdivider) / 1e6
let ratio = v(vdiv) / v(rail)
echo "r_mohm = $&r_mohm"
echo "ratio = $&ratio"
let vdiv_op = v(vdiv)
set vdiv_op = "$&vdiv_op"

* KICKBACK
* Peak-to-peak of vdiv over the last five clock periods
tran 2n 10u 5u 2n
let kickback_mv = (vecmax(v(vdiv)) - vecmin(v(vdiv))) * 1e3
echo "kickback_mv = $&kickback_mv"

* RESIDUAL
* vdiv at each strobe less its mean over the period before, the worst of the
* last four periods, signed. vdiv is read where the strobe passes a tenth of
* vrail. By half of vrail the tail has begun to fall and the new kick is
* already on vdiv.
* The tap settles with 4 MOhm and 4 pF, so the comparator's start still
* moves the mean over this window, and the mean stands for the operating
* point. drift_mv gives the mean at the last strobe less the operating point.
* A period counts only once its residual exists, because a failed measure
* keeps no value here and ngspice goes on after the error.
let tenth = v(vout)[length(v(vout)) - 1] / 10
let worst = 0
let periods = 0
meas tran strobe_time when v(xcomparator.strobe)=$&tenth rise=1 from=5u
let previous = strobe_time
foreach edge 2 3 4 5
  unlet strobe_time vdiv_at_strobe vdiv_mean residual
  meas tran strobe_time when v(xcomparator.strobe)=$&tenth rise=$edge from=5u
  meas tran vdiv_at_strobe find v(vdiv) at=$&strobe_time
  meas tran vdiv_mean avg v(vdiv) from=$&previous to=$&strobe_time
  let residual = vdiv_at_strobe - vdiv_mean
  if abs(residual) > abs(worst)
    let worst = residual
  end
  let periods = periods + (abs(residual) >= 0)
  let previous = strobe_time
end
if periods < 4
  echo "residual: $&periods of 4 periods measured"
  quit 1
end
let residual_mv = worst * 1e3
let drift_mv = (vdiv_mean - $vdiv_op) * 1e3
echo "residual_mv = $&residual_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
