* The cells file with three pair units on vdiv.
.subckt tsk_divider vout vss vdiv
X0 vout upper1 vss rhigh l=154.3u w=0.5u
X1 upper1 upper2 vss rhigh l=154.3u w=0.5u
X2 upper2 upper3 vss rhigh l=154.3u w=0.5u
X3 upper3 vdiv vss rhigh l=154.3u w=0.5u
X4 vdiv lower1 vss rhigh l=154.3u w=0.5u
X5 lower1 lower2 vss rhigh l=154.3u w=0.5u
X6 lower2 lower3 vss rhigh l=154.3u w=0.5u
X7 lower3 vss vss rhigh l=154.3u w=0.5u
X8 vdiv vout cap_cmim l=20u w=20u
X9 vdiv vss cap_cmim l=20u w=20u
Cw0 vdiv vss 2.5e-15
.ends tsk_divider

.subckt tsk_comparator vin vout vss clk vref vdiv pclk
X1 vout strobe_bar strobe vout sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u
+ l=1u pre_layout=0
X2 vref vss cap_cmim l=25.8u w=25.8u
X3 tail vdiv drain_div vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X4 drain_div vdiv tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X5 vref vss cap_cmim l=25.8u w=25.8u
X6 drain_ref vref tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X7 tail vref drain_ref vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X8 vref vss cap_cmim l=25.8u w=25.8u
X9 tail strobe vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X10 vss strobe tail vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X11 vref vss cap_cmim l=25.8u w=25.8u
X12 ramp vss cap_cmim l=4.5u w=4.5u
X13 out_div out_ref drain_div vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X14 drain_ref out_div out_ref vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X15 vout strobe drain_div vout sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X16 drain_div vdiv tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X17 sense vdiv vout vout sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.5u pre_layout=0
Cw0 drain_div drain_ref 1.2e-15
Cw1 drain_div out_div 9.9e-16
Cw2 drain_div tail 1.2e-15
Cw3 drain_ref vout 9.7e-16
Cw4 out_div out_ref 2e-15
Cw5 strobe tail 0.8f
Cw6 vdiv vss 3.9e-16
Cw7 ramp vss 2.8e-14
Cw8 vref vout 4.3e-16
Rfloat0 net_1 0 1e15
.ends tsk_comparator
