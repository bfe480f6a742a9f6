* PUMP CLOCK
* The comparator's gate with its held decision at 'pump' and its pclk driver,
* so the clock generator sees the drive and edges that it has in the whole
* circuit.
xgate_p1 pclk_bar clk vin vin sg13_lv_pmos w=1u l=0.3u
xgate_p2 pclk_bar vin vin vin sg13_lv_pmos w=1u l=0.3u
xgate_n1 pclk_bar clk gate_mid 0 sg13_lv_nmos w=1u l=0.5u
xgate_n2 gate_mid vin 0 0 sg13_lv_nmos w=1u l=0.5u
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
