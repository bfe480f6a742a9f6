* MAIN DRIVERS
* Two inverters tapered by about ten. The last stage charges two stage
* capacitors (31 pF) in about 40 ns at typical.
.subckt tsk_drivers_main_odd phase plate vin vss
xp1 first phase vin vin sg13_lv_pmos w=16u l=0.2u ng=2
xn1 first phase vss vss sg13_lv_nmos w=3u l=0.3u
xp2 plate first vin vin sg13_lv_pmos w=160u l=0.2u ng=20    ; 0.9 mA at typical, 160 uA at slow_cold
xn2 plate first vss vss sg13_lv_nmos w=30u l=0.3u ng=6
.ends tsk_drivers_main_odd

* Half the last stage for the single stage capacitor of the even phase.
.subckt tsk_drivers_main_even phase plate vin vss
xp1 first phase vin vin sg13_lv_pmos w=8u l=0.2u
xn1 first phase vss vss sg13_lv_nmos w=1.5u l=0.3u
xp2 plate first vin vin sg13_lv_pmos w=80u l=0.2u ng=10
xn2 plate first vss vss sg13_lv_nmos w=15u l=0.3u ng=3
.ends tsk_drivers_main_even

* BOOST DRIVERS
* Each boost phase drives the input-twin plates on vin and, through a level
* shifter, the output-twin plates on vout. The pull-downs see only vin on
* their gates, so they are wide and long-channel, and the cross-coupled loads
* are narrow and long to lose the fight at slow_cold.
.subckt tsk_drivers_boost phase plate_in plate_out vin vout vss
xp_bar phase_bar phase vin vin sg13_lv_pmos w=2u l=0.3u
xn_bar phase_bar phase vss vss sg13_lv_nmos w=0.5u l=0.5u
xp_in plate_in phase_bar vin vin sg13_lv_pmos w=8u l=0.2u    ; two 120 fF boost capacitors in about 10 ns
xn_in plate_in phase_bar vss vss sg13_lv_nmos w=2u l=0.3u

* level shifter
* The pull-downs take their gates from two cross-coupled NAND gates, so the
* incoming one turns on before the outgoing one turns off. Driven straight
* from phase, the outgoing one's channel charge kicked its node 0.14 V below
* ground, and the loads on vout then saw 1.38 V.
xset_p1 set_gate phase_bar vin vin sg13_lv_pmos w=2u l=0.3u
xset_p2 set_gate reset_gate vin vin sg13_lv_pmos w=2u l=0.3u
xset_n1 set_gate phase_bar set_mid vss sg13_lv_nmos w=1u l=0.5u
xset_n2 set_mid reset_gate vss vss sg13_lv_nmos w=1u l=0.5u
xreset_p1 reset_gate phase vin vin sg13_lv_pmos w=2u l=0.3u
xreset_p2 reset_gate set_gate vin vin sg13_lv_pmos w=2u l=0.3u
xreset_n1 reset_gate phase reset_mid vss sg13_lv_nmos w=1u l=0.5u
xreset_n2 reset_mid set_gate vss vss sg13_lv_nmos w=1u l=0.5u
xpull_set shifted_bar set_gate vss vss sg13_lv_nmos w=4u l=0.5u    ; 30 uA at slow_cold against 8 uA of load
xpull_reset shifted reset_gate vss vss sg13_lv_nmos w=4u l=0.5u
xload_set shifted_bar shifted vout vout sg13_lv_pmos w=0.3u l=1u
xload_reset shifted shifted_bar vout vout sg13_lv_pmos w=0.3u l=1u

* output plates
xp_out plate_out shifted_bar vout vout sg13_lv_pmos w=2u l=0.13u    ; holds the plates against the kick of the gate clamps
xn_out plate_out shifted_bar vss vss sg13_lv_nmos w=1u l=0.13u
.ends tsk_drivers_boost

* BRANCH
.subckt tsk_drivers_branch vin vout vss odd even x y main_odd main_even boost_x_in boost_y_in boost_x_out boost_y_out
xmain_odd odd main_odd vin vss tsk_drivers_main_odd
xmain_even even main_even vin vss tsk_drivers_main_even
xboost_x x boost_x_in boost_x_out vin vout vss tsk_drivers_boost
xboost_y y boost_y_in boost_y_out vin vout vss tsk_drivers_boost
.ends tsk_drivers_branch

* DRIVERS
.subckt tsk_drivers vin vout vss a_odd a_even a_x a_y b_odd b_even b_x b_y a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out
xbranch_a vin vout vss a_odd a_even a_x a_y a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out tsk_drivers_branch
xbranch_b vin vout vss b_odd b_even b_x b_y b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out tsk_drivers_branch
.ends tsk_drivers
