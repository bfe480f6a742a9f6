.subckt tsk_comparator vin vout vss clk vref vdiv pclk

* CLOCK INPUT
* Gates on vin use long channels for their lower threshold at slow_cold.
xclock_bar_p clock_bar clk vin vin sg13_lv_pmos w=1u l=0.3u
xclock_bar_n clock_bar clk vss vss sg13_lv_nmos w=0.5u l=0.5u
xclock_p clock clock_bar vin vin sg13_lv_pmos w=1u l=0.3u
xclock_n clock clock_bar vss vss sg13_lv_nmos w=0.5u l=0.5u

* LEVEL SHIFTER
* The pull-downs see only vin, so the cross-coupled loads are narrow and long.
* Their gates come from two cross-coupled NAND gates, so the incoming one turns
* on before the outgoing one turns off and no channel charge kicks an output
* below ground.
xset_p1 set_gate clock_bar vin vin sg13_lv_pmos w=1u l=0.3u
xset_p2 set_gate reset_gate vin vin sg13_lv_pmos w=1u l=0.3u
xset_n1 set_gate clock_bar set_mid vss sg13_lv_nmos w=0.5u l=0.5u
xset_n2 set_mid reset_gate vss vss sg13_lv_nmos w=0.5u l=0.5u
xreset_p1 reset_gate clock vin vin sg13_lv_pmos w=1u l=0.3u
xreset_p2 reset_gate set_gate vin vin sg13_lv_pmos w=1u l=0.3u
xreset_n1 reset_gate clock reset_mid vss sg13_lv_nmos w=0.5u l=0.5u
xreset_n2 reset_mid set_gate vss vss sg13_lv_nmos w=0.5u l=0.5u
xpull_high high_bar set_gate vss vss sg13_lv_nmos w=1u l=0.5u    ; 8 uA at slow_cold against 2 uA of load
xpull_low high reset_gate vss vss sg13_lv_nmos w=1u l=0.5u
xload_high high_bar high vout vout sg13_lv_pmos w=0.15u l=1u
xload_low high high_bar vout vout sg13_lv_pmos w=0.15u l=1u

* STROBE DELAY
* The ramp charges through 2.5 MOhm of rhigh once clk falls and is emptied at
* once while clk is high. Charging the resistor's own capacitance each period
* costs about 0.15 uA from vout.
xramp_reset ramp high vss vss sg13_lv_nmos w=0.15u l=1u    ; empties the ramp over about 50 ns; a 5 ns reset kicked late_bar 0.13 V below ground
xramp_charge ramp_top high vout vout sg13_lv_pmos w=0.5u l=0.13u
xramp_resistor1 ramp_top ramp_segment1 vss rhigh w=0.5u l=25u    ; 2.5 MOhm in all, 850 um of rhigh in 34 straight segments
xramp_resistor2 ramp_segment1 ramp_segment2 vss rhigh w=0.5u l=25u
xramp_resistor3 ramp_segment2 ramp_segment3 vss rhigh w=0.5u l=25u
xramp_resistor4 ramp_segment3 ramp_segment4 vss rhigh w=0.5u l=25u
xramp_resistor5 ramp_segment4 ramp_segment5 vss rhigh w=0.5u l=25u
xramp_resistor6 ramp_segment5 ramp_segment6 vss rhigh w=0.5u l=25u
xramp_resistor7 ramp_segment6 ramp_segment7 vss rhigh w=0.5u l=25u
xramp_resistor8 ramp_segment7 ramp_segment8 vss rhigh w=0.5u l=25u
xramp_resistor9 ramp_segment8 ramp_segment9 vss rhigh w=0.5u l=25u
xramp_resistor10 ramp_segment9 ramp_segment10 vss rhigh w=0.5u l=25u
xramp_resistor11 ramp_segment10 ramp_segment11 vss rhigh w=0.5u l=25u
xramp_resistor12 ramp_segment11 ramp_segment12 vss rhigh w=0.5u l=25u
xramp_resistor13 ramp_segment12 ramp_segment13 vss rhigh w=0.5u l=25u
xramp_resistor14 ramp_segment13 ramp_segment14 vss rhigh w=0.5u l=25u
xramp_resistor15 ramp_segment14 ramp_segment15 vss rhigh w=0.5u l=25u
xramp_resistor16 ramp_segment15 ramp_segment16 vss rhigh w=0.5u l=25u
xramp_resistor17 ramp_segment16 ramp_segment17 vss rhigh w=0.5u l=25u
xramp_resistor18 ramp_segment17 ramp_segment18 vss rhigh w=0.5u l=25u
xramp_resistor19 ramp_segment18 ramp_segment19 vss rhigh w=0.5u l=25u
xramp_resistor20 ramp_segment19 ramp_segment20 vss rhigh w=0.5u l=25u
xramp_resistor21 ramp_segment20 ramp_segment21 vss rhigh w=0.5u l=25u
xramp_resistor22 ramp_segment21 ramp_segment22 vss rhigh w=0.5u l=25u
xramp_resistor23 ramp_segment22 ramp_segment23 vss rhigh w=0.5u l=25u
xramp_resistor24 ramp_segment23 ramp_segment24 vss rhigh w=0.5u l=25u
xramp_resistor25 ramp_segment24 ramp_segment25 vss rhigh w=0.5u l=25u
xramp_resistor26 ramp_segment25 ramp_segment26 vss rhigh w=0.5u l=25u
xramp_resistor27 ramp_segment26 ramp_segment27 vss rhigh w=0.5u l=25u
xramp_resistor28 ramp_segment27 ramp_segment28 vss rhigh w=0.5u l=25u
xramp_resistor29 ramp_segment28 ramp_segment29 vss rhigh w=0.5u l=25u
xramp_resistor30 ramp_segment29 ramp_segment30 vss rhigh w=0.5u l=25u
xramp_resistor31 ramp_segment30 ramp_segment31 vss rhigh w=0.5u l=25u
xramp_resistor32 ramp_segment31 ramp_segment32 vss rhigh w=0.5u l=25u
xramp_resistor33 ramp_segment32 ramp_segment33 vss rhigh w=0.5u l=25u
xramp_resistor34 ramp_segment33 ramp vss rhigh w=0.5u l=25u
xramp_capacitor ramp vss cap_cmim w=4.5u l=4.5u    ; 30 fF; with the line's own capacitance and the wiring the strobe fires about 270 ns after clk falls at tt, after half of branch B's packet at every corner
xtrigger_p late_bar ramp vout vout sg13_lv_pmos w=0.15u l=2u    ; narrow and long, the ramp crosses slowly
xtrigger_n late_bar ramp vss vss sg13_lv_nmos w=0.15u l=2u
xlate_p late late_bar vout vout sg13_lv_pmos w=0.3u l=0.13u
xlate_n late late_bar vss vss sg13_lv_nmos w=0.15u l=0.13u

* strobe while clk is low, the ramp has fired and no decision is out yet
xstrobe_bar_p1 strobe_bar late vout vout sg13_lv_pmos w=0.3u l=0.13u
xstrobe_bar_p2 strobe_bar high_bar vout vout sg13_lv_pmos w=0.3u l=0.13u
xstrobe_bar_p3 strobe_bar armed vout vout sg13_lv_pmos w=0.15u l=0.5u    ; weak, as at 0.3 um by 0.13 um the early reset kicked strobe 0.17 V over vout
xstrobe_bar_n1 strobe_bar late strobe_mid vss sg13_lv_nmos w=0.3u l=0.13u
xstrobe_bar_n3 strobe_mid armed strobe_low vss sg13_lv_nmos w=0.3u l=0.13u    ; above the high_bar device, which then stays at ground when armed falls
xstrobe_bar_n2 strobe_low high_bar vss vss sg13_lv_nmos w=0.3u l=0.13u
xstrobe_p strobe strobe_bar vout vout sg13_lv_pmos w=0.6u l=1u    ; a slow rise lets the reset devices' charge go to vout, not over it; four times wider for the drawn strobe's 39 fF of wiring
xstrobe_n strobe strobe_bar vss vss sg13_lv_nmos w=0.5u l=0.13u

* STRONGARM
* The tail is two mirrored halves, so tail and vss sit alike on both sides.
xtail1 tail strobe vss vss sg13_lv_nmos w=1u l=0.13u
xtail2 tail strobe vss vss sg13_lv_nmos w=1u l=0.13u
* The pair is drawn as a common centroid of two units a side.
xinput_div1 drain_div vdiv tail vss sg13_lv_nmos w=4u l=2u    ; 16 um2 a side for the offset limit
xinput_div2 drain_div vdiv tail vss sg13_lv_nmos w=4u l=2u
xinput_ref1 drain_ref vref tail vss sg13_lv_nmos w=4u l=2u
xinput_ref2 drain_ref vref tail vss sg13_lv_nmos w=4u l=2u
xcross_div_n out_div out_ref drain_div vss sg13_lv_nmos w=2u l=0.5u    ; long, its mismatch adds to the pair's
xcross_ref_n out_ref out_div drain_ref vss sg13_lv_nmos w=2u l=0.5u
xcross_div_p out_div out_ref vout vout sg13_lv_pmos w=2u l=0.5u
xcross_ref_p out_ref out_div vout vout sg13_lv_pmos w=2u l=0.5u
* The equaliser shares the kick of the reset devices between the outputs.
* Without it the output that stayed high rose 0.11 V above vout at a reset.
* The reset devices are the narrowest, because their channel charge lifts
* the outputs and drains above vout as the strobe rises. At 0.3 um that was
* 65 mV, and 1.34 V across the output buffers at slow_cold.
xequalise out_div strobe out_ref vout sg13_lv_pmos w=0.15u l=0.13u
xreset_out_div out_div strobe vout vout sg13_lv_pmos w=0.15u l=0.13u    ; resets within the 500 ns of clk high
xreset_out_ref out_ref strobe vout vout sg13_lv_pmos w=0.15u l=0.13u
xreset_drain_div drain_div strobe vout vout sg13_lv_pmos w=0.15u l=0.13u
xreset_drain_ref drain_ref strobe vout vout sg13_lv_pmos w=0.15u l=0.13u
* The kit draws no MIM over 30 um a side, so the 4 pF is four units.
xreference1 vref vss cap_cmim w=25.8u l=25.8u    ; 4 pF in all holds vref against kickback
xreference2 vref vss cap_cmim w=25.8u l=25.8u
xreference3 vref vss cap_cmim w=25.8u l=25.8u
xreference4 vref vss cap_cmim w=25.8u l=25.8u

* OUTPUT BUFFERS
* Two equal inverters carry each output to the latch. Wired straight to the
* NAND gates, the outputs saw a load that changed with the latch's state, and
* the comparator repeated its last decision over more than 1 mV at fast_hot.
xbuffer_div_p out_div_bar out_div vout vout sg13_lv_pmos w=0.3u l=0.13u
xbuffer_div_n out_div_bar out_div vss vss sg13_lv_nmos w=0.3u l=0.13u
xbuffer_ref_p out_ref_bar out_ref vout vout sg13_lv_pmos w=0.3u l=0.13u
xbuffer_ref_n out_ref_bar out_ref vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrive_div_p latch_div out_div_bar vout vout sg13_lv_pmos w=0.3u l=0.13u
xdrive_div_n latch_div out_div_bar vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrive_ref_p latch_ref out_ref_bar vout vout sg13_lv_pmos w=0.3u l=0.13u
xdrive_ref_n latch_ref out_ref_bar vss vss sg13_lv_nmos w=0.3u l=0.13u

* EARLY RESET
* armed is set while late is low and falls once a buffered output shows a
* decision, which ends the strobe a few ns later. armed_bar then holds it low
* until late falls after the next clk rise, so the strobe fires once a
* period. Held in evaluation until clk rose, the input pair kept about 65 fC
* of vdiv's charge for a third of the period, and 2 to 6 mV of it was still on
* vdiv at the next strobe. late, not high_bar, gates it, because the level
* shifter's outputs are held only weakly.
xarm_p1 armed late vout vout sg13_lv_pmos w=0.15u l=0.13u
xarm_keep armed armed_bar vout vout sg13_lv_pmos w=0.15u l=1u
xarm_n1 armed late arm_low vss sg13_lv_nmos w=0.15u l=0.13u
xarm_n2 arm_low out_div_bar vss vss sg13_lv_nmos w=0.3u l=0.13u
xarm_n3 arm_low out_ref_bar vss vss sg13_lv_nmos w=0.3u l=0.13u
xarm_n4 arm_low armed_bar vss vss sg13_lv_nmos w=0.3u l=0.13u
xarmed_bar_p armed_bar armed vout vout sg13_lv_pmos w=0.3u l=0.13u
xarmed_bar_n armed_bar armed vss vss sg13_lv_nmos w=0.15u l=0.13u

* SYNCHRONISING LATCH
* A NAND latch: latch_div falling sets 'above', latch_ref falling sets
* 'below', and both high during reset hold the decision. ready low forces
* 'below'.
xabove_p1 above latch_div vout vout sg13_lv_pmos w=0.3u l=0.13u
xabove_p2 above below vout vout sg13_lv_pmos w=0.3u l=0.13u
xabove_n1 above latch_div above_mid vss sg13_lv_nmos w=0.3u l=0.13u
xabove_n2 above_mid below vss vss sg13_lv_nmos w=0.3u l=0.13u
xbelow_p1 below latch_ref vout vout sg13_lv_pmos w=0.3u l=0.13u
xbelow_p2 below above vout vout sg13_lv_pmos w=0.3u l=0.13u
xbelow_p3 below ready vout vout sg13_lv_pmos w=0.3u l=0.13u
xbelow_n1 below latch_ref below_mid1 vss sg13_lv_nmos w=0.45u l=0.13u
xbelow_n2 below_mid1 above below_mid2 vss sg13_lv_nmos w=0.45u l=0.13u
xbelow_n3 below_mid2 ready vss vss sg13_lv_nmos w=0.45u l=0.13u

* MATCHING DUMMIES
* Shorted dummies close the ends of the matched rows. LVS drops them.
xdummy_input1 vss vss vss vss sg13_lv_nmos w=4u l=2u
xdummy_input2 vss vss vss vss sg13_lv_nmos w=4u l=2u
xdummy_input3 vss vss vss vss sg13_lv_nmos w=4u l=2u
xdummy_input4 vss vss vss vss sg13_lv_nmos w=4u l=2u
xdummy_cross_n1 vss vss vss vss sg13_lv_nmos w=2u l=0.5u
xdummy_cross_n2 vss vss vss vss sg13_lv_nmos w=2u l=0.5u
xdummy_cross_p1 vout vout vout vout sg13_lv_pmos w=2u l=0.5u
xdummy_cross_p2 vout vout vout vout sg13_lv_pmos w=2u l=0.5u

* RAIL DETECTOR
* sense rises once vout is a PMOS threshold above vin, against a sink of a few
* nA. ready adds a second pull-up, so the trip falls back by about 0.1 V.
xsense_p sense vin vout vout sg13_lv_pmos w=0.3u l=0.5u
xsense_hold sense ready_bar vout vout sg13_lv_pmos w=0.15u l=2u
xsink1 sense vin sink1 vss sg13_lv_nmos w=0.15u l=10u    ; three in series sink about 20 nA
xsink2 sink1 vin sink2 vss sg13_lv_nmos w=0.15u l=10u
xsink3 sink2 vin vss vss sg13_lv_nmos w=0.15u l=10u
xready_bar_p ready_bar sense vout vout sg13_lv_pmos w=0.15u l=0.5u
xready_bar_n ready_bar sense vss vss sg13_lv_nmos w=0.15u l=0.5u
xready_p ready ready_bar vout vout sg13_lv_pmos w=0.3u l=0.13u
xready_n ready ready_bar vss vss sg13_lv_nmos w=0.15u l=0.13u

* START-UP GATE
* enable is low only for a resolved 'above': above and ready high, below low.
* The NMOS on above and ready are short, so their high threshold reads an
* output of a rail below about 0.5 V as low. With long ones, a latch held at
* 'above' on a 0.3 V rail stopped the clock at slow_cold.
xbelow_bar_p below_bar below vin vin sg13_lv_pmos w=1u l=0.3u
xbelow_bar_n below_bar below vss vss sg13_lv_nmos w=0.5u l=0.5u
xenable_p1 enable above vin vin sg13_lv_pmos w=1u l=0.3u
xenable_p2 enable below_bar vin vin sg13_lv_pmos w=1u l=0.3u
xenable_p3 enable ready vin vin sg13_lv_pmos w=1u l=0.3u
xenable_n1 enable above enable_mid vss sg13_lv_nmos w=0.5u l=0.13u
xenable_n2 enable_mid below_bar enable_low vss sg13_lv_nmos w=0.5u l=0.5u
xenable_n3 enable_low ready vss vss sg13_lv_nmos w=0.5u l=0.13u

* enable passes while clk is low and is held while clk is high
xpass_n stored clock_bar enable vss sg13_lv_nmos w=0.5u l=0.5u
xpass_p stored clock enable vin sg13_lv_pmos w=1u l=0.3u
xstored_bar_p stored_bar stored vin vin sg13_lv_pmos w=1u l=0.3u
xstored_bar_n stored_bar stored vss vss sg13_lv_nmos w=0.5u l=0.5u
xkeep_p1 keep_high stored_bar vin vin sg13_lv_pmos w=0.3u l=0.3u
xkeep_p2 stored clock_bar keep_high vin sg13_lv_pmos w=0.3u l=0.3u
xkeep_n2 stored clock keep_low vss sg13_lv_nmos w=0.3u l=0.5u
xkeep_n1 keep_low stored_bar vss vss sg13_lv_nmos w=0.3u l=0.5u

* gated clock
xgate_p1 pclk_bar clock vin vin sg13_lv_pmos w=1u l=0.3u
xgate_p2 pclk_bar stored vin vin sg13_lv_pmos w=1u l=0.3u
xgate_n1 pclk_bar clock gate_mid vss sg13_lv_nmos w=1u l=0.5u
xgate_n2 gate_mid stored vss vss sg13_lv_nmos w=1u l=0.5u
xpclk_p pclk pclk_bar vin vin sg13_lv_pmos w=4u l=0.3u    ; drives the clock generator's input
xpclk_n pclk pclk_bar vss vss sg13_lv_nmos w=1u l=0.5u

.ends tsk_comparator
