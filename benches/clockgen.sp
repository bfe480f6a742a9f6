Tayskip clock generator phases, loaded by the drivers and the pump
.include $ROOT/benches/fixtures.inc
.include $ROOT/ip/tsk_drivers.sp    ; the clock generator's load, as schematics
.include $ROOT/ip/tsk_pump.sp

* SOURCES
xcell vin 0 cell_source
xclock clk 0 clock_source

* PUMP CLOCK
* The comparator's gate with its held decision at 'pump' and its pclk driver,
* as in the pump bench.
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

* HELD OUTPUT
* The level shifters run from vout, so it is held at the bottom of the band.
* It rises over the first 100 ns for the reason given in the pump bench.
vhold held 0 pwl(0 0 100n 1.155)
rhold vout held 10

.include $ROOT/benches/solver.inc

.control
* Steps of at most 1 ns, against gaps of 10 ns and more
tran 1n 5.6u 0 1n

* PHASES
* clockgen.py judges the period from 4.5 us to 5.5 us. The run goes on to
* 5.6 us for the plates that follow its last edges. The cell and the clock
* generator have settled by 4.5 us. The pump has not, which the phases'
* timing does not need.
set wr_singlescale
set wr_vecnames
wrdata clockgen.txt v(vin) v(vout)
+ v(a_odd) v(a_even) v(a_x) v(a_y) v(b_odd) v(b_even) v(b_x) v(b_y)
+ v(a_main_odd) v(a_main_even) v(a_boost_x_in) v(a_boost_y_in) v(a_boost_x_out) v(a_boost_y_out)
+ v(b_main_odd) v(b_main_even) v(b_boost_x_in) v(b_boost_y_in) v(b_boost_x_out) v(b_boost_y_out)
.endc
.end
