* PUMP CLOCK
* The comparator's clock input, held decision and gated clock, device for
* device as in ip/tsk_comparator.sp (tests/test_pump_block.py compares them),
* so the clock generator sees the drive and edges that it has in the whole
* circuit. The bench drives enable, the decision of the start-up gate.
xclock_bar_p clock_bar clk vin vin sg13_lv_pmos w=1u l=0.3u
xclock_bar_n clock_bar clk 0 0 sg13_lv_nmos w=0.5u l=0.5u
xclock_p clock clock_bar vin vin sg13_lv_pmos w=1u l=0.3u
xclock_n clock clock_bar 0 0 sg13_lv_nmos w=0.5u l=0.5u
xpass_n stored clock_bar enable 0 sg13_lv_nmos w=0.5u l=0.5u
xpass_p stored clock enable vin sg13_lv_pmos w=1u l=0.3u
xstored_bar_p stored_bar stored vin vin sg13_lv_pmos w=1u l=0.3u
xstored_bar_n stored_bar stored 0 0 sg13_lv_nmos w=0.5u l=0.5u
xkeep_p1 keep_high stored_bar vin vin sg13_lv_pmos w=0.3u l=0.3u
xkeep_p2 stored clock_bar keep_high vin sg13_lv_pmos w=0.3u l=0.3u
xkeep_n2 stored clock keep_low 0 sg13_lv_nmos w=0.3u l=0.5u
xkeep_n1 keep_low stored_bar 0 0 sg13_lv_nmos w=0.3u l=0.5u
xgate_p1 pclk_bar clock vin vin sg13_lv_pmos w=1u l=0.3u
xgate_p2 pclk_bar stored vin vin sg13_lv_pmos w=1u l=0.3u
xgate_n1 pclk_bar clock gate_mid 0 sg13_lv_nmos w=1u l=0.5u
xgate_n2 gate_mid stored 0 0 sg13_lv_nmos w=1u l=0.5u
xpclk_p pclk pclk_bar vin vin sg13_lv_pmos w=4u l=0.3u
xpclk_n pclk pclk_bar 0 0 sg13_lv_nmos w=1u l=0.5u
xwire_pclk pclk 0 cparasitic c=5f    ; route to the clock generator

* CLOCK GENERATOR, DRIVERS AND PUMP
xclockgen vin 0 pclk a_odd a_even a_x a_y b_odd b_even b_x b_y tsk_clockgen
xdrivers vin vout 0 a_odd a_even a_x a_y b_odd b_even b_x b_y
+ a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out
+ b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out tsk_drivers
xpump vin vout 0
+ a_main_odd a_main_even a_boost_x_in a_boost_y_in a_boost_x_out a_boost_y_out
+ b_main_odd b_main_even b_boost_x_in b_boost_y_in b_boost_x_out b_boost_y_out tsk_pump
