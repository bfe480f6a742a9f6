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

* junctions of the deep n-well, 13.45 um by 14.25 um with its ring
xisolbox well isolation vss isolbox w=13.45u l=14.25u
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
* Twelve units of 29.8 um make 16.04 pF at typical, the size that the
* stage-sizing script chose. The layout draws each stage as two strips of six.
xstage1_1 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_2 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_3 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_4 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_5 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_6 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_7 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_8 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_9 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_10 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_11 node1 main_odd cap_cmim w=29.8u l=29.8u
xstage1_12 node1 main_odd cap_cmim w=29.8u l=29.8u

xstage2_1 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_2 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_3 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_4 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_5 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_6 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_7 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_8 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_9 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_10 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_11 node2 main_even cap_cmim w=29.8u l=29.8u
xstage2_12 node2 main_even cap_cmim w=29.8u l=29.8u

xstage3_1 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_2 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_3 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_4 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_5 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_6 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_7 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_8 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_9 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_10 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_11 node3 main_odd cap_cmim w=29.8u l=29.8u
xstage3_12 node3 main_odd cap_cmim w=29.8u l=29.8u
.ends tsk_pump_branch

* PUMP
.subckt tsk_pump vin vout vss a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out

xbranch_a vin vout vss a_node3 b_node3 a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out tsk_pump_branch
xbranch_b vin vout vss b_node3 a_node3 b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out tsk_pump_branch

* output capacitor
* 154 units of 29.4 um make 200.4 pF at typical, drawn as 14 columns of 11.
xoutput1 vout vss cap_cmim w=29.4u l=29.4u
xoutput2 vout vss cap_cmim w=29.4u l=29.4u
xoutput3 vout vss cap_cmim w=29.4u l=29.4u
xoutput4 vout vss cap_cmim w=29.4u l=29.4u
xoutput5 vout vss cap_cmim w=29.4u l=29.4u
xoutput6 vout vss cap_cmim w=29.4u l=29.4u
xoutput7 vout vss cap_cmim w=29.4u l=29.4u
xoutput8 vout vss cap_cmim w=29.4u l=29.4u
xoutput9 vout vss cap_cmim w=29.4u l=29.4u
xoutput10 vout vss cap_cmim w=29.4u l=29.4u
xoutput11 vout vss cap_cmim w=29.4u l=29.4u
xoutput12 vout vss cap_cmim w=29.4u l=29.4u
xoutput13 vout vss cap_cmim w=29.4u l=29.4u
xoutput14 vout vss cap_cmim w=29.4u l=29.4u
xoutput15 vout vss cap_cmim w=29.4u l=29.4u
xoutput16 vout vss cap_cmim w=29.4u l=29.4u
xoutput17 vout vss cap_cmim w=29.4u l=29.4u
xoutput18 vout vss cap_cmim w=29.4u l=29.4u
xoutput19 vout vss cap_cmim w=29.4u l=29.4u
xoutput20 vout vss cap_cmim w=29.4u l=29.4u
xoutput21 vout vss cap_cmim w=29.4u l=29.4u
xoutput22 vout vss cap_cmim w=29.4u l=29.4u
xoutput23 vout vss cap_cmim w=29.4u l=29.4u
xoutput24 vout vss cap_cmim w=29.4u l=29.4u
xoutput25 vout vss cap_cmim w=29.4u l=29.4u
xoutput26 vout vss cap_cmim w=29.4u l=29.4u
xoutput27 vout vss cap_cmim w=29.4u l=29.4u
xoutput28 vout vss cap_cmim w=29.4u l=29.4u
xoutput29 vout vss cap_cmim w=29.4u l=29.4u
xoutput30 vout vss cap_cmim w=29.4u l=29.4u
xoutput31 vout vss cap_cmim w=29.4u l=29.4u
xoutput32 vout vss cap_cmim w=29.4u l=29.4u
xoutput33 vout vss cap_cmim w=29.4u l=29.4u
xoutput34 vout vss cap_cmim w=29.4u l=29.4u
xoutput35 vout vss cap_cmim w=29.4u l=29.4u
xoutput36 vout vss cap_cmim w=29.4u l=29.4u
xoutput37 vout vss cap_cmim w=29.4u l=29.4u
xoutput38 vout vss cap_cmim w=29.4u l=29.4u
xoutput39 vout vss cap_cmim w=29.4u l=29.4u
xoutput40 vout vss cap_cmim w=29.4u l=29.4u
xoutput41 vout vss cap_cmim w=29.4u l=29.4u
xoutput42 vout vss cap_cmim w=29.4u l=29.4u
xoutput43 vout vss cap_cmim w=29.4u l=29.4u
xoutput44 vout vss cap_cmim w=29.4u l=29.4u
xoutput45 vout vss cap_cmim w=29.4u l=29.4u
xoutput46 vout vss cap_cmim w=29.4u l=29.4u
xoutput47 vout vss cap_cmim w=29.4u l=29.4u
xoutput48 vout vss cap_cmim w=29.4u l=29.4u
xoutput49 vout vss cap_cmim w=29.4u l=29.4u
xoutput50 vout vss cap_cmim w=29.4u l=29.4u
xoutput51 vout vss cap_cmim w=29.4u l=29.4u
xoutput52 vout vss cap_cmim w=29.4u l=29.4u
xoutput53 vout vss cap_cmim w=29.4u l=29.4u
xoutput54 vout vss cap_cmim w=29.4u l=29.4u
xoutput55 vout vss cap_cmim w=29.4u l=29.4u
xoutput56 vout vss cap_cmim w=29.4u l=29.4u
xoutput57 vout vss cap_cmim w=29.4u l=29.4u
xoutput58 vout vss cap_cmim w=29.4u l=29.4u
xoutput59 vout vss cap_cmim w=29.4u l=29.4u
xoutput60 vout vss cap_cmim w=29.4u l=29.4u
xoutput61 vout vss cap_cmim w=29.4u l=29.4u
xoutput62 vout vss cap_cmim w=29.4u l=29.4u
xoutput63 vout vss cap_cmim w=29.4u l=29.4u
xoutput64 vout vss cap_cmim w=29.4u l=29.4u
xoutput65 vout vss cap_cmim w=29.4u l=29.4u
xoutput66 vout vss cap_cmim w=29.4u l=29.4u
xoutput67 vout vss cap_cmim w=29.4u l=29.4u
xoutput68 vout vss cap_cmim w=29.4u l=29.4u
xoutput69 vout vss cap_cmim w=29.4u l=29.4u
xoutput70 vout vss cap_cmim w=29.4u l=29.4u
xoutput71 vout vss cap_cmim w=29.4u l=29.4u
xoutput72 vout vss cap_cmim w=29.4u l=29.4u
xoutput73 vout vss cap_cmim w=29.4u l=29.4u
xoutput74 vout vss cap_cmim w=29.4u l=29.4u
xoutput75 vout vss cap_cmim w=29.4u l=29.4u
xoutput76 vout vss cap_cmim w=29.4u l=29.4u
xoutput77 vout vss cap_cmim w=29.4u l=29.4u
xoutput78 vout vss cap_cmim w=29.4u l=29.4u
xoutput79 vout vss cap_cmim w=29.4u l=29.4u
xoutput80 vout vss cap_cmim w=29.4u l=29.4u
xoutput81 vout vss cap_cmim w=29.4u l=29.4u
xoutput82 vout vss cap_cmim w=29.4u l=29.4u
xoutput83 vout vss cap_cmim w=29.4u l=29.4u
xoutput84 vout vss cap_cmim w=29.4u l=29.4u
xoutput85 vout vss cap_cmim w=29.4u l=29.4u
xoutput86 vout vss cap_cmim w=29.4u l=29.4u
xoutput87 vout vss cap_cmim w=29.4u l=29.4u
xoutput88 vout vss cap_cmim w=29.4u l=29.4u
xoutput89 vout vss cap_cmim w=29.4u l=29.4u
xoutput90 vout vss cap_cmim w=29.4u l=29.4u
xoutput91 vout vss cap_cmim w=29.4u l=29.4u
xoutput92 vout vss cap_cmim w=29.4u l=29.4u
xoutput93 vout vss cap_cmim w=29.4u l=29.4u
xoutput94 vout vss cap_cmim w=29.4u l=29.4u
xoutput95 vout vss cap_cmim w=29.4u l=29.4u
xoutput96 vout vss cap_cmim w=29.4u l=29.4u
xoutput97 vout vss cap_cmim w=29.4u l=29.4u
xoutput98 vout vss cap_cmim w=29.4u l=29.4u
xoutput99 vout vss cap_cmim w=29.4u l=29.4u
xoutput100 vout vss cap_cmim w=29.4u l=29.4u
xoutput101 vout vss cap_cmim w=29.4u l=29.4u
xoutput102 vout vss cap_cmim w=29.4u l=29.4u
xoutput103 vout vss cap_cmim w=29.4u l=29.4u
xoutput104 vout vss cap_cmim w=29.4u l=29.4u
xoutput105 vout vss cap_cmim w=29.4u l=29.4u
xoutput106 vout vss cap_cmim w=29.4u l=29.4u
xoutput107 vout vss cap_cmim w=29.4u l=29.4u
xoutput108 vout vss cap_cmim w=29.4u l=29.4u
xoutput109 vout vss cap_cmim w=29.4u l=29.4u
xoutput110 vout vss cap_cmim w=29.4u l=29.4u
xoutput111 vout vss cap_cmim w=29.4u l=29.4u
xoutput112 vout vss cap_cmim w=29.4u l=29.4u
xoutput113 vout vss cap_cmim w=29.4u l=29.4u
xoutput114 vout vss cap_cmim w=29.4u l=29.4u
xoutput115 vout vss cap_cmim w=29.4u l=29.4u
xoutput116 vout vss cap_cmim w=29.4u l=29.4u
xoutput117 vout vss cap_cmim w=29.4u l=29.4u
xoutput118 vout vss cap_cmim w=29.4u l=29.4u
xoutput119 vout vss cap_cmim w=29.4u l=29.4u
xoutput120 vout vss cap_cmim w=29.4u l=29.4u
xoutput121 vout vss cap_cmim w=29.4u l=29.4u
xoutput122 vout vss cap_cmim w=29.4u l=29.4u
xoutput123 vout vss cap_cmim w=29.4u l=29.4u
xoutput124 vout vss cap_cmim w=29.4u l=29.4u
xoutput125 vout vss cap_cmim w=29.4u l=29.4u
xoutput126 vout vss cap_cmim w=29.4u l=29.4u
xoutput127 vout vss cap_cmim w=29.4u l=29.4u
xoutput128 vout vss cap_cmim w=29.4u l=29.4u
xoutput129 vout vss cap_cmim w=29.4u l=29.4u
xoutput130 vout vss cap_cmim w=29.4u l=29.4u
xoutput131 vout vss cap_cmim w=29.4u l=29.4u
xoutput132 vout vss cap_cmim w=29.4u l=29.4u
xoutput133 vout vss cap_cmim w=29.4u l=29.4u
xoutput134 vout vss cap_cmim w=29.4u l=29.4u
xoutput135 vout vss cap_cmim w=29.4u l=29.4u
xoutput136 vout vss cap_cmim w=29.4u l=29.4u
xoutput137 vout vss cap_cmim w=29.4u l=29.4u
xoutput138 vout vss cap_cmim w=29.4u l=29.4u
xoutput139 vout vss cap_cmim w=29.4u l=29.4u
xoutput140 vout vss cap_cmim w=29.4u l=29.4u
xoutput141 vout vss cap_cmim w=29.4u l=29.4u
xoutput142 vout vss cap_cmim w=29.4u l=29.4u
xoutput143 vout vss cap_cmim w=29.4u l=29.4u
xoutput144 vout vss cap_cmim w=29.4u l=29.4u
xoutput145 vout vss cap_cmim w=29.4u l=29.4u
xoutput146 vout vss cap_cmim w=29.4u l=29.4u
xoutput147 vout vss cap_cmim w=29.4u l=29.4u
xoutput148 vout vss cap_cmim w=29.4u l=29.4u
xoutput149 vout vss cap_cmim w=29.4u l=29.4u
xoutput150 vout vss cap_cmim w=29.4u l=29.4u
xoutput151 vout vss cap_cmim w=29.4u l=29.4u
xoutput152 vout vss cap_cmim w=29.4u l=29.4u
xoutput153 vout vss cap_cmim w=29.4u l=29.4u
xoutput154 vout vss cap_cmim w=29.4u l=29.4u
.ends tsk_pump
