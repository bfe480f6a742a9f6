Tayskip comparator input noise
.include $ROOT/benches/fixtures.inc

* INPUT STAGE
* Written from the extracted comparator by model/noise.py.
$INPUT_STAGE

* SAMPLING STATE
* The strobe has just risen, so the tail conducts and the drains are still at
* the rail. vhold_div and vhold_ref hold them there and carry their currents.
* vinput, in series with the vdiv gates, is the input of the noise analysis.
vrail vout 0 {vrail}
xdivider vout 0 tap tsk_divider
vinput tap vdiv dc 0 ac 1
xreference vref 0 reference_source
vhold_div vout drain_div 0
vhold_ref vout drain_ref 0
xstage vdiv vref drain_div drain_ref vout 0 input_stage

* OUTPUT
* The difference of the drain currents, one volt per ampere. The controlled
* source adds no noise of its own.
hdifference difference 0 poly(2) vhold_div vhold_ref 0 1 -1

* DIVIDER ALONE
* An unloaded copy, to check that rhigh makes noise in .noise.
vquiet top_quiet 0 dc {vrail} ac 1
xquiet top_quiet 0 tap_quiet tsk_divider

* SOLVER
* ngspice runs no .noise with KLU, so this deck asks for its sparse solver,
* after any option that the header sets. The tap carries only picoamperes of
* gate current, hence the tight tolerances.
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let i_drain_div = i(vhold_div)
let i_drain_ref = i(vhold_ref)
let v_rail = v(vout)
let v_tail = v(xstage.tail)
let v_vdiv = v(vdiv)
let v_vref = v(vref)
let i_quiet = -i(vquiet)
let v_top_quiet = v(top_quiet)
let v_tap_quiet = v(tap_quiet)
$DEVICE_PRINTS
echo "i_drain_div = $&i_drain_div"
echo "i_drain_ref = $&i_drain_ref"
echo "v_rail = $&v_rail"
echo "v_tail = $&v_tail"
echo "v_vdiv = $&v_vdiv"
echo "v_vref = $&v_vref"
echo "i_quiet = $&i_quiet"
echo "v_top_quiet = $&v_top_quiet"
echo "v_tap_quiet = $&v_tap_quiet"

* INPUT NOISE
noise v(difference) vinput dec $POINTS $START $STOP
setplot noise1
wrdata input_noise.txt inoise_spectrum onoise_spectrum

* DIVIDER TAP NOISE
noise v(tap_quiet) vquiet dec $POINTS $TAP_START $TAP_STOP
setplot noise3
wrdata tap_noise.txt onoise_spectrum
.endc
.end
