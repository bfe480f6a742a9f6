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
* The ramp charges through 4.3 MOhm of rhigh once clk falls and is emptied at
* once while clk is high. Charging the resistor's own capacitance each period
* costs about 0.15 uA from vout.
xramp_reset ramp high vss vss sg13_lv_nmos w=0.15u l=1u    ; empties the ramp over about 50 ns; a 5 ns reset kicked late_bar 0.13 V below ground
xramp_charge ramp_top high vout vout sg13_lv_pmos w=0.5u l=0.13u
xramp_resistor ramp_top ramp vss rhigh w=0.5u l=1350u    ; 4.3 MOhm
xramp_capacitor ramp vss cap_cmim w=4.5u l=4.5u    ; 30 fF; with the resistor's own 125 fF the strobe fires about 260 ns after clk falls at tt
xtrigger_p late_bar ramp vout vout sg13_lv_pmos w=0.15u l=2u    ; narrow and long, the ramp crosses slowly
xtrigger_n late_bar ramp vss vss sg13_lv_nmos w=0.15u l=2u
xlate_p late late_bar vout vout sg13_lv_pmos w=0.3u l=0.13u
xlate_n late late_bar vss vss sg13_lv_nmos w=0.15u l=0.13u

* strobe while clk is low and the ramp has fired
xstrobe_bar_p1 strobe_bar late vout vout sg13_lv_pmos w=0.3u l=0.13u
xstrobe_bar_p2 strobe_bar high_bar vout vout sg13_lv_pmos w=0.3u l=0.13u
xstrobe_bar_n1 strobe_bar late strobe_mid vss sg13_lv_nmos w=0.3u l=0.13u
xstrobe_bar_n2 strobe_mid high_bar vss vss sg13_lv_nmos w=0.3u l=0.13u
xstrobe_p strobe strobe_bar vout vout sg13_lv_pmos w=0.15u l=1u    ; a slow rise lets the reset devices' charge go to vout, not over it
xstrobe_n strobe strobe_bar vss vss sg13_lv_nmos w=0.5u l=0.13u

* STRONGARM
xtail tail strobe vss vss sg13_lv_nmos w=2u l=0.13u
xinput_div drain_div vdiv tail vss sg13_lv_nmos w=8u l=2u    ; 16 um2 a side for the offset limit
xinput_ref drain_ref vref tail vss sg13_lv_nmos w=8u l=2u
xcross_div_n out_div out_ref drain_div vss sg13_lv_nmos w=2u l=0.5u    ; long, its mismatch adds to the pair's
xcross_ref_n out_ref out_div drain_ref vss sg13_lv_nmos w=2u l=0.5u
xcross_div_p out_div out_ref vout vout sg13_lv_pmos w=2u l=0.5u
xcross_ref_p out_ref out_div vout vout sg13_lv_pmos w=2u l=0.5u
* The equaliser shares the kick of the reset devices between the outputs.
* Without it the output that stayed high rose 0.11 V above vout at a reset.
xequalise out_div strobe out_ref vout sg13_lv_pmos w=0.3u l=0.13u
xreset_out_div out_div strobe vout vout sg13_lv_pmos w=0.3u l=0.13u
xreset_out_ref out_ref strobe vout vout sg13_lv_pmos w=0.3u l=0.13u
xreset_drain_div drain_div strobe vout vout sg13_lv_pmos w=0.3u l=0.13u
xreset_drain_ref drain_ref strobe vout vout sg13_lv_pmos w=0.3u l=0.13u
xreference vref vss cap_cmim w=51.6u l=51.6u    ; 4 pF holds vref against kickback

* SYNCHRONISING LATCH
* A NAND latch: out_div falling sets 'above', out_ref falling sets 'below',
* and both high during reset hold the decision. ready low forces 'below'.
xabove_p1 above out_div vout vout sg13_lv_pmos w=0.3u l=0.13u
xabove_p2 above below vout vout sg13_lv_pmos w=0.3u l=0.13u
xabove_n1 above out_div above_mid vss sg13_lv_nmos w=0.3u l=0.13u
xabove_n2 above_mid below vss vss sg13_lv_nmos w=0.3u l=0.13u
xbelow_p1 below out_ref vout vout sg13_lv_pmos w=0.3u l=0.13u
xbelow_p2 below above vout vout sg13_lv_pmos w=0.3u l=0.13u
xbelow_p3 below ready vout vout sg13_lv_pmos w=0.3u l=0.13u
xbelow_n1 below out_ref below_mid1 vss sg13_lv_nmos w=0.45u l=0.13u
xbelow_n2 below_mid1 above below_mid2 vss sg13_lv_nmos w=0.45u l=0.13u
xbelow_n3 below_mid2 ready vss vss sg13_lv_nmos w=0.45u l=0.13u

* a dummy gate evens the load of the StrongARM's two outputs
xdummy_div vss out_div vss vss sg13_lv_nmos w=0.15u l=0.13u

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

* WIRE LOADS
xwire_clock clock vss cparasitic c=3f
xwire_clock_bar clock_bar vss cparasitic c=3f
xwire_high high vss cparasitic c=1f
xwire_high_bar high_bar vss cparasitic c=1f
xwire_late late vss cparasitic c=1f
xwire_strobe strobe vss cparasitic c=3f
xwire_tail tail vss cparasitic c=1f
xwire_out_div out_div vss cparasitic c=1f
xwire_out_ref out_ref vss cparasitic c=1f
xwire_above above vss cparasitic c=3f
xwire_below below vss cparasitic c=3f
xwire_sense sense vss cparasitic c=1f
xwire_ready ready vss cparasitic c=1f
xwire_enable enable vss cparasitic c=1f
xwire_stored stored vss cparasitic c=1f
xwire_pclk pclk vss cparasitic c=5f
.ends tsk_comparator
