* SWITCH PAIR
* Charge flows from send to receive.
.subckt tsk_pump_switch send receive clamp boost_in boost_out vss

* input twin
xin send gate_in receive well sg13_lv_nmos w=4u l=0.5u    ; L = 0.5 um for the lowest threshold at slow_cold
xclamp_in gate_in clamp send well sg13_lv_nmos w=0.3u l=0.3u    ; only recharges the gate node in the off time
xboost_in gate_in boost_in cap_cmim w=9u l=9u    ; 120 fF, about 3 times the gate, lifts it by about 0.75 vin

* output twin
xout send gate_out receive well sg13_lv_nmos w=4u l=0.3u    ; carries the regulated current with about 0.8 V of drive
xclamp_out gate_out clamp send well sg13_lv_nmos w=0.3u l=0.3u
xboost_out gate_out boost_out cap_cmim w=5u l=5u    ; 38 fF, keeps the lift near 0.7 vout so no gate sees more than 1.2 V

* p-well follows the lower terminal
xwell_send well receive send well sg13_lv_nmos w=0.5u l=0.3u
xwell_receive well send receive well sg13_lv_nmos w=0.5u l=0.3u

* deep n-well follows the higher terminal
* Tied to vout instead, it is forward biased by the wells during start-up.
xisolation_send isolation receive send isolation sg13_lv_pmos w=0.5u l=0.3u
xisolation_receive isolation send receive isolation sg13_lv_pmos w=0.5u l=0.3u

* junctions of the 12 um by 14 um deep n-well
xisolbox well isolation vss isolbox w=12u l=14u

* wiring
xwire_in gate_in vss cparasitic c=3f
xwire_out gate_out vss cparasitic c=3f
.ends tsk_pump_switch

* BRANCH
* Three stages and the output switch. Odd nodes rise with main_odd, when the
* x switches (2 and 4) conduct; the even node rises with main_even, when the
* y switches (1 and 3) conduct.
.subckt tsk_pump_branch vin vout vss node3 other_node3 main_odd main_even boost_x_in boost_y_in boost_x_out boost_y_out

* switches
* A clamp resets its gate while the clamp node is high. The inner switches use
* their receiving node, but vout never rises above node 3 during start-up, so
* the output switch takes node 3 of the other branch, which is high while its
* own node 3 is low.
xswitch1 vin node1 node1 boost_y_in boost_y_out vss tsk_pump_switch
xswitch2 node1 node2 node2 boost_x_in boost_x_out vss tsk_pump_switch
xswitch3 node2 node3 node3 boost_y_in boost_y_out vss tsk_pump_switch
xswitch4 node3 vout other_node3 boost_x_in boost_x_out vss tsk_pump_switch

* stage capacitors
xstage1 node1 main_odd cap_cmim w=103.3u l=103.3u    ; 16 pF, chosen by the stage-sizing script
xstage2 node2 main_even cap_cmim w=103.3u l=103.3u
xstage3 node3 main_odd cap_cmim w=103.3u l=103.3u

* bottom plates
xplate1 main_odd vss cparasitic c=152f    ; Metal5 to substrate, 0.476 % of two stage capacitors
xplate2 main_even vss cparasitic c=76f

* wiring
xwire1 node1 vss cparasitic c=20f
xwire2 node2 vss cparasitic c=20f
xwire3 node3 vss cparasitic c=20f
.ends tsk_pump_branch

* PUMP
.subckt tsk_pump vin vout vss a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out

xbranch_a vin vout vss a_node3 b_node3 a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out tsk_pump_branch
xbranch_b vin vout vss b_node3 a_node3 b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out tsk_pump_branch

* output capacitor
xoutput1 vout vss cap_cmim w=182.5u l=182.5u    ; four 50 pF plates make the 200 pF
xoutput2 vout vss cap_cmim w=182.5u l=182.5u
xoutput3 vout vss cap_cmim w=182.5u l=182.5u
xoutput4 vout vss cap_cmim w=182.5u l=182.5u
.ends tsk_pump
