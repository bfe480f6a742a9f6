* GATES
* Every gate runs from vin down to 0.42 V at the slow corner, so the NMOS use
* L = 0.5 um for their low threshold and the PMOS are four times wider to
* balance their weaker drive.
.subckt tsk_clockgen_inverter in out vin vss
xp out in vin vin sg13_lv_pmos w=2u l=0.3u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.5u
.ends tsk_clockgen_inverter

* Twice as wide, where the drawn wiring outweighs the gates that a stage
* drives
.subckt tsk_clockgen_wide_inverter in out vin vss
xp out in vin vin sg13_lv_pmos w=4u l=0.3u
xn out in vss vss sg13_lv_nmos w=1u l=0.5u
.ends tsk_clockgen_wide_inverter

.subckt tsk_clockgen_nor in1 in2 out vin vss
xp1 middle in1 vin vin sg13_lv_pmos w=4u l=0.3u    ; two in series, so twice the inverter's width
xp2 out in2 middle vin sg13_lv_pmos w=4u l=0.3u
xn1 out in1 vss vss sg13_lv_nmos w=0.5u l=0.5u
xn2 out in2 vss vss sg13_lv_nmos w=0.5u l=0.5u
.ends tsk_clockgen_nor

.subckt tsk_clockgen_wide_nor in1 in2 out vin vss
xp1 middle in1 vin vin sg13_lv_pmos w=8u l=0.3u
xp2 out in2 middle vin sg13_lv_pmos w=8u l=0.3u
xn1 out in1 vss vss sg13_lv_nmos w=1u l=0.5u
xn2 out in2 vss vss sg13_lv_nmos w=1u l=0.5u
.ends tsk_clockgen_wide_nor

.subckt tsk_clockgen_nand in1 in2 out vin vss
xp1 out in1 vin vin sg13_lv_pmos w=2u l=0.3u
xp2 out in2 vin vin sg13_lv_pmos w=2u l=0.3u
xn1 out in1 middle vss sg13_lv_nmos w=1u l=0.5u
xn2 middle in2 vss vss sg13_lv_nmos w=1u l=0.5u
.ends tsk_clockgen_nand

* DELAY
* An rhigh and MIM section ahead of two inverters. At 0.5 V the first
* inverter answers the ramp late, so the transistors set more than half of
* each step at slow_cold. The drawn wiring on the inverters' outputs weighs
* as much as the gates they drive, so both inverters are wide. The resistor
* is two halves in series, which the layout folds so that both its ends lie
* beside the inverters.
.subckt tsk_clockgen_delay in out vin vss
xresistor1 in midpoint vss rhigh w=0.5u l=40u    ; 260 kOhm at tt and 340 kOhm at slow_cold together
xresistor2 midpoint slow vss rhigh w=0.5u l=40u
xcapacitor slow vss cap_cmim w=6.3u l=6.3u    ; 60 fF, steps of 17 ns at fast_hot and 59 ns at slow_cold on the schematic
xfirst slow late vin vss tsk_clockgen_wide_inverter
xsecond late out vin vss tsk_clockgen_wide_inverter
.ends tsk_clockgen_delay

* PHASES
* One branch's four phases from its clock. On a rising clock the y boost
* falls, then the even main phase, then the odd main phase rises and last the
* x boost; a falling clock runs the mirror sequence. Each step waits one delay
* for the step before, so no boost is high while its main phases move.
.subckt tsk_clockgen_phases clock clock_late clock_late_bar main_odd main_even boost_x boost_y vin vss

* main phases
xodd clock_late_bar even_late main_odd vin vss tsk_clockgen_wide_nor
xeven clock_late odd_late main_even vin vss tsk_clockgen_wide_nor
xodd_delay main_odd odd_late vin vss tsk_clockgen_delay
xeven_delay main_even even_late vin vss tsk_clockgen_delay

* boosts
xx_nand clock odd_late boost_x_bar vin vss tsk_clockgen_nand
xx boost_x_bar boost_x vin vss tsk_clockgen_inverter
xeven_late_bar even_late even_late_bar vin vss tsk_clockgen_inverter
xy clock even_late_bar boost_y vin vss tsk_clockgen_nor
.ends tsk_clockgen_phases

* CLOCK GENERATOR
.subckt tsk_clockgen vin vss pclk a_main_odd a_main_even a_boost_x a_boost_y b_main_odd b_main_even b_boost_x b_boost_y

* input buffer
xinput pclk clock_b vin vss tsk_clockgen_wide_inverter
xinput_again clock_b clock_a vin vss tsk_clockgen_wide_inverter

* delayed clock
xclock_delay clock_a late_a vin vss tsk_clockgen_delay
xclock_late late_a late_b vin vss tsk_clockgen_wide_inverter

* branch B runs half a period behind
xbranch_a clock_a late_a late_b a_main_odd a_main_even a_boost_x a_boost_y vin vss tsk_clockgen_phases
xbranch_b clock_b late_b late_a b_main_odd b_main_even b_boost_x b_boost_y vin vss tsk_clockgen_phases
.ends tsk_clockgen
