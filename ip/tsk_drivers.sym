v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 460 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vin dir=inout}
T {vin} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vout dir=inout}
T {vout} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
T {vss} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=a_odd dir=inout}
T {a_odd} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=a_even dir=inout}
T {a_even} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=a_x dir=inout}
T {a_x} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=a_y dir=inout}
T {a_y} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=b_odd dir=inout}
T {b_odd} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=b_even dir=inout}
T {b_even} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=b_x dir=inout}
T {b_x} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=b_y dir=inout}
T {b_y} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=a_main_odd dir=inout}
T {a_main_odd} -75 214 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=a_main_even dir=inout}
T {a_main_even} -75 234 0 0 0.2 0.2 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=a_boost_x_in dir=inout}
T {a_boost_x_in} -75 254 0 0 0.2 0.2 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=a_boost_y_in dir=inout}
T {a_boost_y_in} -75 274 0 0 0.2 0.2 {}
L 4 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=a_boost_x_out dir=inout}
T {a_boost_x_out} -75 294 0 0 0.2 0.2 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=a_boost_y_out dir=inout}
T {a_boost_y_out} -75 314 0 0 0.2 0.2 {}
L 4 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=b_main_odd dir=inout}
T {b_main_odd} -75 334 0 0 0.2 0.2 {}
L 4 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=b_main_even dir=inout}
T {b_main_even} -75 354 0 0 0.2 0.2 {}
L 4 -100 380 -80 380 {}
B 5 -102.5 377.5 -97.5 382.5 {name=b_boost_x_in dir=inout}
T {b_boost_x_in} -75 374 0 0 0.2 0.2 {}
L 4 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=b_boost_y_in dir=inout}
T {b_boost_y_in} -75 394 0 0 0.2 0.2 {}
L 4 -100 420 -80 420 {}
B 5 -102.5 417.5 -97.5 422.5 {name=b_boost_x_out dir=inout}
T {b_boost_x_out} -75 414 0 0 0.2 0.2 {}
L 4 -100 440 -80 440 {}
B 5 -102.5 437.5 -97.5 442.5 {name=b_boost_y_out dir=inout}
T {b_boost_y_out} -75 434 0 0 0.2 0.2 {}
T {@symname} -75 -60 0 0 0.3 0.3 {}
T {@name} -75 -40 0 0 0.3 0.3 {}
