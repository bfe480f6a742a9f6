Tayskip comparator offset and timing
.include $ROOT/benches/fixtures.inc

* COMPARATOR AND ITS BENCH
* The divider's top is fed through 100 Ohm and holds 200 pF, the output
* capacitor, so it is as stiff as vout against kickback and each step of the
* search reaches it over 20 ns. Bare steps stopped some runs with 'timestep
* too small'.
vrail vout 0 {vrail}
vdivider drive 0 1.194
rdivider drive top 100
cdivider top 0 200p
xcell vin 0 cell_source
xclock clk 0 clock_source
xreference vref 0 reference_source
xdivider top 0 vdiv tsk_divider
xdut vin vout 0 clk vref vdiv pclk tsk_comparator

* CLOCK GENERATOR INPUT
xloadp pclkb pclk vin vin sg13_lv_pmos w=2u l=0.5u
xloadn pclkb pclk 0 0 sg13_lv_nmos w=1u l=0.5u

* UNDISTURBED DIVIDER
* A second divider on the same top gives vdiv as it would be without the
* comparator's kickback. A step at the top takes tens of microseconds to settle
* through the string, and this copy follows it; 50 fF stands for the input
* pair's gate and its route.
xquiet top 0 vquiet tsk_divider
xquietload vquiet 0 cparasitic c=50f

* START STATE
* The latch starts at 'below', the clock path in its clock-high state and the
* StrongARM reset. With the cell still dark at the operating point nothing
* else decides these nodes.
.ic v(xdut.above)=0 v(xdut.below)={vrail} v(xdut.out_div)={vrail} v(xdut.out_ref)={vrail}
+ v(xdut.high)={vrail} v(xdut.high_bar)=0 v(xdut.ramp)=0 v(xdut.strobe)=0
+ v(xdut.sense)={vrail} v(xdut.ready)={vrail}

* STEP CONTROL
* Steps of at most 2 ns, trtol 1, vntol 10 uV, and cshunt puts 2 fF on every
* node, the kit's internal ones too, with rshunt 1 pS. With longer steps or
* the default trtol, one to three mismatch samples in thirty stopped with
* 'timestep too small' at a strobe. The offset is the same at reltol 1e-4
* and 5e-5 and moves by up to 0.5 mV at 2e-4. At 1e-3 the StrongARM's
* decision is taken in one long step and lands on either side.
.options method=gear reltol=1e-4 vntol=1e-5 trtol=1 rshunt=1e12 cshunt=2e-15 klu
.csparam rail={vrail}
.csparam cell={vdd}

.control
save v(xdut.above) v(xdut.below) v(xdut.out_div) v(xdut.out_ref) v(xdut.strobe) v(xdut.stored)
+ v(clk) v(vdiv) v(top) v(vquiet) i(vrail)

* DIVIDER RATIO
* The comparator's gate draws no DC current, so the operating point at the
* start of the transient gives the divider's own ratio. The quiet copy has a
* mismatch of its own, so its tap is scaled to the divider's ratio. A separate op, which
* ignores .ic, failed in some mismatch samples.
stop when time > 0.1e-6
tran 20n 10.5u 0 2n
let t_reached = time[length(time) - 1]
if t_reached lt 0.1e-6
  echo "error: the simulation stopped at $&t_reached s"
  quit 1
end
let ratio = v(vdiv)[0] / v(top)[0]
let quiet_scale = ratio / (v(vquiet)[0] / v(top)[0])
alter vdivider dc = 0.6 / ratio
delete all
let t_read = 1.47e-6
stop when time > $&t_read
resume

* SEARCH
* Ten decisions of a successive approximation over +-12 mV, one each clock
* period from the first falling edge at 1 us, when the cell has risen. Each
* decision is read from the StrongARM's outputs 470 ns after its falling edge,
* and the divider's top is moved then. The bracket keeps the undisturbed input
* that each decision saw; it moves by microvolts between strobe and reading.
* Once both ends are found, the next input is the middle of the bracket. The
* string lags a step of the top by a few per cent, and stepping from the last
* target let that lag pile up until the bracket stayed above 0.25 mV. With
* eight decisions, 3 of 90 samples of the extracted block ended with a bracket
* wider than 0.5 mV.
* latch_misses counts the readings at which the synchronising latch disagrees
* with the StrongARM.
let reference = 0.6
let target = 0
let step = 0.006
let x_above = 1
let x_below = -1
let cycle = 0
let decisions = 10
let misses = 0
while cycle lt decisions
  let t_reached = time[length(time) - 1]
  if t_reached lt t_read - 1e-9
    echo "error: the simulation stopped at $&t_reached s"
    quit 1
  end
  let t_from = t_read - 0.47e-6
  meas tran o1_low min v(xdut.out_div) from=$&t_from to=$&t_read
  meas tran o2_low min v(xdut.out_ref) from=$&t_from to=$&t_read
  if (o1_low gt 0.5 * rail) & (o2_low gt 0.5 * rail)
    echo "error: decision $&cycle not resolved, o1 $&o1_low V, o2 $&o2_low V"
    quit 1
  end
  let is_above = o1_low lt o2_low
  let latch_above = v(xdut.above)[length(v(xdut.above)) - 1] gt 0.5 * rail
  let latch_below = v(xdut.below)[length(v(xdut.below)) - 1] gt 0.5 * rail
  if (latch_above ne is_above) | (latch_below eq is_above)
    let misses = misses + 1
  end
  let x_seen = v(vquiet)[length(v(vquiet)) - 1] * quiet_scale - reference
  if is_above
    if x_seen lt x_above
      let x_above = x_seen
    end
    let target = target - step
  else
    if x_seen gt x_below
      let x_below = x_seen
    end
    let target = target + step
  end
  if (x_above lt 0.5) & (x_below gt -0.5)
    let target = (x_above + x_below) / 2
  end
  let step = step / 2
  alter vdivider dc = (reference + target) / ratio
  let cycle = cycle + 1
  let t_read = t_read + 1e-6
  delete all
  if cycle lt decisions
    stop when time > $&t_read
  end
  resume
end

let t_reached = time[length(time) - 1]
if t_reached lt 10.5e-6 - 1e-9
  echo "error: the simulation stopped at $&t_reached s"
  quit 1
end
if x_above gt 0.5
  echo "error: no 'above' inside the search range"
  quit 1
end
if x_below lt -0.5
  echo "error: no 'below' inside the search range"
  quit 1
end

* FIGURES
* Offset: the middle of the bracket of undisturbed inputs, less the
* reference. The two ends may cross by up to about 0.3 mV, because kickback
* from earlier decisions is still on vdiv and not on the quiet copy, so the
* bracket may be 0.5 mV wide either way.
let offset_mv = (x_above + x_below) / 2 * 1e3
let resolution_mv = (x_above - x_below) * 1e3
echo "offset_mv = $&offset_mv"
echo "divider_ratio = $&ratio"
echo "resolution_mv = $&resolution_mv"
echo "latch_misses = $&misses"
if abs(resolution_mv) gt 0.5
  echo "error: the search ended with a bracket of $&resolution_mv mV"
  quit 1
end

* Timing of the first decision: the strobe after the falling clock edge, and
* the StrongARM's losing output at half the rail after the strobe.
meas tran t_fall when v(clk)=0.5*cell fall=1 td=0.9u
meas tran t_strobe when v(xdut.strobe)=0.5*rail rise=1 td=0.9u
meas tran t_o1 when v(xdut.out_div)=0.5*rail fall=1 td=0.9u
meas tran t_o2 when v(xdut.out_ref)=0.5*rail fall=1 td=0.9u
let t_strobe_ns = (t_strobe - t_fall) * 1e9
let t_decide_ns = (min(t_o1, t_o2) - t_strobe) * 1e9
echo "t_strobe_ns = $&t_strobe_ns"
echo "t_decide_ns = $&t_decide_ns"

* Supply current over seven whole clock periods of the search.
meas tran i_vout avg i(vrail) from=1u to=8u
let i_vout_na = -i_vout * 1e9
echo "i_vout_na = $&i_vout_na"
.endc
.end
