v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vin}
C {iopin.sym} -400 20 0 1 {name=p2 lab=vout}
C {iopin.sym} -400 40 0 1 {name=p3 lab=vss}
C {iopin.sym} -400 60 0 1 {name=p4 lab=clk}
C {iopin.sym} -400 80 0 1 {name=p5 lab=vref}
C {tsk_comparator.sym} 0 0 0 0 {name=xcomparator}
C {tsk_divider.sym} 0 300 0 0 {name=xdivider}
C {tsk_clockgen.sym} 400 0 0 0 {name=xclockgen}
C {tsk_drivers.sym} 800 0 0 0 {name=xdrivers}
C {tsk_pump.sym} 1200 0 0 0 {name=xpump}
C {lab_pin.sym} -100 0 0 0 {name=l6 lab=vin}
C {lab_pin.sym} -100 20 0 0 {name=l7 lab=vout}
C {lab_pin.sym} -100 40 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -100 60 0 0 {name=l9 lab=clk}
C {lab_pin.sym} -100 80 0 0 {name=l10 lab=vref}
C {lab_pin.sym} -100 100 0 0 {name=l11 lab=vdiv}
C {lab_pin.sym} -100 120 0 0 {name=l12 lab=pclk}
C {lab_pin.sym} -100 300 0 0 {name=l13 lab=vout}
C {lab_pin.sym} -100 320 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -100 340 0 0 {name=l15 lab=vdiv}
C {lab_pin.sym} 300 0 0 0 {name=l16 lab=vin}
C {lab_pin.sym} 300 20 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 300 40 0 0 {name=l18 lab=pclk}
C {lab_pin.sym} 300 60 0 0 {name=l19 lab=a_odd}
C {lab_pin.sym} 300 80 0 0 {name=l20 lab=a_even}
C {lab_pin.sym} 300 100 0 0 {name=l21 lab=a_x}
C {lab_pin.sym} 300 120 0 0 {name=l22 lab=a_y}
C {lab_pin.sym} 300 140 0 0 {name=l23 lab=b_odd}
C {lab_pin.sym} 300 160 0 0 {name=l24 lab=b_even}
C {lab_pin.sym} 300 180 0 0 {name=l25 lab=b_x}
C {lab_pin.sym} 300 200 0 0 {name=l26 lab=b_y}
C {lab_pin.sym} 700 0 0 0 {name=l27 lab=vin}
C {lab_pin.sym} 700 20 0 0 {name=l28 lab=vout}
C {lab_pin.sym} 700 40 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 700 60 0 0 {name=l30 lab=a_odd}
C {lab_pin.sym} 700 80 0 0 {name=l31 lab=a_even}
C {lab_pin.sym} 700 100 0 0 {name=l32 lab=a_x}
C {lab_pin.sym} 700 120 0 0 {name=l33 lab=a_y}
C {lab_pin.sym} 700 140 0 0 {name=l34 lab=b_odd}
C {lab_pin.sym} 700 160 0 0 {name=l35 lab=b_even}
C {lab_pin.sym} 700 180 0 0 {name=l36 lab=b_x}
C {lab_pin.sym} 700 200 0 0 {name=l37 lab=b_y}
C {lab_pin.sym} 700 220 0 0 {name=l38 lab=a_main_odd}
C {lab_pin.sym} 700 240 0 0 {name=l39 lab=a_main_even}
C {lab_pin.sym} 700 260 0 0 {name=l40 lab=a_boost_x_in}
C {lab_pin.sym} 700 280 0 0 {name=l41 lab=a_boost_y_in}
C {lab_pin.sym} 700 300 0 0 {name=l42 lab=a_boost_x_out}
C {lab_pin.sym} 700 320 0 0 {name=l43 lab=a_boost_y_out}
C {lab_pin.sym} 700 340 0 0 {name=l44 lab=b_main_odd}
C {lab_pin.sym} 700 360 0 0 {name=l45 lab=b_main_even}
C {lab_pin.sym} 700 380 0 0 {name=l46 lab=b_boost_x_in}
C {lab_pin.sym} 700 400 0 0 {name=l47 lab=b_boost_y_in}
C {lab_pin.sym} 700 420 0 0 {name=l48 lab=b_boost_x_out}
C {lab_pin.sym} 700 440 0 0 {name=l49 lab=b_boost_y_out}
C {lab_pin.sym} 1100 0 0 0 {name=l50 lab=vin}
C {lab_pin.sym} 1100 20 0 0 {name=l51 lab=vout}
C {lab_pin.sym} 1100 40 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1100 60 0 0 {name=l53 lab=a_main_odd}
C {lab_pin.sym} 1100 80 0 0 {name=l54 lab=a_main_even}
C {lab_pin.sym} 1100 100 0 0 {name=l55 lab=a_boost_x_in}
C {lab_pin.sym} 1100 120 0 0 {name=l56 lab=a_boost_y_in}
C {lab_pin.sym} 1100 140 0 0 {name=l57 lab=a_boost_x_out}
C {lab_pin.sym} 1100 160 0 0 {name=l58 lab=a_boost_y_out}
C {lab_pin.sym} 1100 180 0 0 {name=l59 lab=b_main_odd}
C {lab_pin.sym} 1100 200 0 0 {name=l60 lab=b_main_even}
C {lab_pin.sym} 1100 220 0 0 {name=l61 lab=b_boost_x_in}
C {lab_pin.sym} 1100 240 0 0 {name=l62 lab=b_boost_y_in}
C {lab_pin.sym} 1100 260 0 0 {name=l63 lab=b_boost_x_out}
C {lab_pin.sym} 1100 280 0 0 {name=l64 lab=b_boost_y_out}
