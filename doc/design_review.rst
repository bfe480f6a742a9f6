Design review
=============

The plan was reviewed before design work by readers who had no part in it and
who were given only the requirements and the plan. They worked concrete cases
through it by hand and with small cycle-by-cycle models of ideal switches. A
second reading of the plan and the specification added the cases C1 and C2.
Each case below held for the plan. The table gives the fix and the row, run
or test that covers it in this design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At vin 0.65 V each transfer drops (4 vin - vout) / 3 = 0.47 V, a switch
       starts with 0.93 V across it and node 3 peaks near 1.7 V. A gate boosted
       from the high-side node sees up to 1.58 V, an output twin driven from 0
       to vout sees up to 1.7 V when off, and wells tied to vout would be
       forward biased.
     - breaks gate_oxide at every corner
     - Every gate is clamped to the lower terminal of the off time and lifted
       by its own boost capacitor: vin through about 0.9 for the input twin,
       vout through about 0.7 for the output twin. Each p-well follows the
       lower terminal through two selector transistors.
     - row gate_oxide (regulation bench, every corner, vin 0.5 and 0.65 V,
       0 and 4 uA), the sizing script's switch table
   * - R2
     - A sample at the clock's falling edge, before branch B's packet lands,
       lets three packets follow a crossing (119 mV at 15.5 pF, 0.65 V,
       4 uA), and no stage capacitance meets both pump strength and ripple.
     - breaks ripple
     - The strobe is timed after branch B's packet. The pump bench showed
       half of that packet reaching vout 129 ns (fast_hot) to 432 ns
       (slow_cold) after the falling edge, later than the strobe, because
       the clock generator's three delay steps were slower than planned.
       The delay resistor is now 80 um, so half of the packet lands 71 to
       265 ns after the edge, and the comparator's ramp has 34 segments, so
       the extracted strobe follows it by 40 ns (ss_passives_fast) to
       171 ns at every main and crossing corner, and fires at least 92 ns
       before the next rising edge.
     - row ripple at every corner; loop-model ripple in the sizing script at
       every cap corner; the packet and strobe table of the crossing runs;
       the clock generator bench's phase gaps
   * - R3
     - rhigh is 25 % low at res_bcs and 9.5 % lower again at 70 C, so a
       13.4 MOhm string falls to 9.1 MOhm.
     - breaks divider_resistance
     - 16 MOhm nominal.
     - row divider_resistance at fast_hot
   * - R4
     - From zero output at slow_cold the gate can read a latch output as high
       from about 0.25 V of vout, before the comparator can write it. A
       power-up state of 'above' parks the output near 0.25 V.
     - breaks start-up
     - A rail detector holds the latch at 'below' until vout is about 0.9 V.
     - startup bench, which starts with the latch at 'above'; the make target
       startup-forced from vout = 0.3 V
   * - R5
     - Start-up at slow_cold runs on the input twins alone. At 12.5 pF a stage
       the output never reaches 1.155 V if transfers are 81 % complete.
     - can break startup_time
     - 16 pF a stage, from the sizing script.
     - row startup_time; the sizing script's start-up lines
   * - R6
     - Kickback of about 8 fC a decision sags vref behind 100 kOhm by about
       0.1 V and moves the threshold by about 20 mV at vout.
     - costs margin on mean_output
     - 4 pF on vref inside the comparator and about 4 pF of capacitive divider
       on vdiv. The comparator bench keeps the real source impedances and
       prints the signed offset.
     - comparator bench; row mean_output
   * - R7
     - A model sample that repeats the pump settling takes 40 s, and the CI
       total reaches 240 CPU minutes.
     - breaks CI time on two cores
     - A model sample simulates only the comparator and divider under its
       own mismatch, and shares that run with the comparator bench's sample.
       The pump, rail and noise runs are made once a corner. The model's
       planted fault targets a nominal row, model_mean_high, so its run
       repeats no samples. Each bench sets minutes, and the measured times
       are kept in the README.
     - CI wall time, recorded per bench
   * - C1
     - An off switch whose gate is clamped to its receiving node conducts
       backwards: the output switch at vin 0.65 V holds its gate at vout while
       node 3 falls to 0.55 V, and returns up to a whole packet. Clamping to
       the supply-side node instead lets a lift of 0.9 vout reach 1.36 V.
     - breaks efficiency, or gate_oxide
     - The clamp ties the gate to the sending node, which is the lower
       terminal for the whole off time, so no switch conducts backwards. The
       output twin's lift is held near 0.7 vout, so the start of a transfer
       sees at most (5 vin - 2 vout) / 3 + 0.7 vout, about 1.1 V.
     - row gate_oxide at vin 0.65 V; row efficiency
   * - C2
     - The oxide limit is checked on nominal devices only. With 12 mV of
       comparator offset (3 sigma at 4 mV) the divider raises the rail by about
       24 mV, and the peak passes 1.32 V while every row passes.
     - can break gate oxide on parts at 3 sigma
     - The loop model prints the highest rail peak over vin and load in each
       mismatch sample, and an own row holds its mean plus 3 sigma to
       1.32 V.
     - own row model_rail_peak (model bench, 30 samples at each main corner)

Review of the first whole circuit
---------------------------------

The first whole circuit was read as netlists, decks and waveforms, and its
sign-off was run on a clean clone. The cases L1 to L5 held for the circuit as
it stood then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The start-up bench stopped at 100 us, so the free-running start at
       0.42 V, still rising at 100 us, had no figure.
     - a row undecided
     - The bench runs to 205 us unless vout reaches 1.155 V earlier, and on
       a miss prints the run's length as t_reg_us with the highest vout
       beside it.
     - row free_running_start at tt; tests of benches/startup.py
   * - L2
     - The regulation bench's operating point at slow_cold with no load
       failed gmin and source stepping and came from ngspice's transient
       fallback, after which a run overshot to 1.267 V.
     - hides faults at the start of every run
     - The pre-charge switch is open at the operating point and the load
       rises with the cell, so the operating point is taken with every
       supply at zero. Closed at t = 0, the switch had powered the
       comparator's latches and the level shifters with their inputs dark.
     - every whole-circuit run's log (no transient operating point);
       start_peak_v of the regulation bench
   * - L3
     - The pump's deep n-well junctions were two capacitors, so no figure
       held their leakage or a forward bias.
     - a loss or latch-up path unseen
     - The kit's isolbox is back on each pump switch's deep n-well. It had
       stopped every whole-circuit run with a time step too small, also
       with finer steps, tighter tolerances or well contact resistance (six
       attempts, listed in the whole-circuit notes). With the solver
       settings that the profile kept and the present circuit it runs at
       every corner, and the regulation bench prints the largest forward
       bias of any p-well or of the substrate against its deep n-well.
     - own row well_forward_bias (at most 0.3 V), every whole-circuit run
   * - L4
     - The divider bench showed 14 to 20 mV peak to peak of kickback on
       vdiv against 2 mV planned.
     - costs threshold accuracy if it does not settle
     - The bench prints the residual of vdiv at the next strobe, 2.3 to
       5.6 mV on the extracted comparator. The cause was the input pair,
       which draws about 65 fC from vdiv at each strobe and held it for a
       third of the period against the tap's 16 us. The StrongARM now
       resets a few nanoseconds after its decision (early reset), and the
       residual is -0.20 to 0.07 mV.
     - divider bench, residual_mv at every corner
   * - L5
     - A whole-circuit microsecond cost 4 to 8 s of one thread, too slow
       for a 200 us start and for CI on two cores.
     - breaks CI time
     - Profiled. The settings that only the transient fallback's
       metastable latches had needed (trtol 1, abstol 100 pA, rshunt) are
       gone, and KLU solves the matrix, so a run takes a little more than
       half its earlier time. reltol is 3e-4, which takes 30 % less time
       than 1e-4 and ran every whole-circuit point. At ngspice's 1e-3 most
       runs stopped within 30 us. The sign-off configurations run side by
       side in CI.
     - CI time recorded in the README

Review of the loop model's agreement
------------------------------------

The first comparison of the loop model with a whole-circuit run found a case
in the regulation bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The regulation bench lifted vout within a few hundred nanoseconds
       while the comparator was unpowered, whose input pair then loaded the
       divider's tap. The tap came up about 5 % low and settled with its
       16 us time constant through the whole 60 us run, so the threshold
       fell by about 30 mV across the window. At tt, 0.55 V and 4 uA the
       mean read 1.203 V and the ripple 76 mV, against 1.183 V and 43 mV
       from a settled tap.
     - mean_output and ripple read from a start-up transient
     - vout is held at 1.19 V for 40 us with the clock at rest before the
       first edge, and the figures are read from 50 us. A few millivolts of
       the tap's error remain at 50 us.
     - regulation bench; row model_agreement
   * - M2
     - After the clock rested 70 us, its first falling edge put 1.326 V on
       the gate to source of branch B's second input clamp at slow_cold and
       vin 0.65 V, from a rested boost capacitor. In regulation the worst
       was 1.272 V.
     - a restart of clk at a high cell voltage stresses one clamp
     - None yet. The clock is specified to run, and gate_oxide is read from
       9.5 us after the first edge.
     - whole-circuit notes, design failures

