** a top level as xschem writes it
.subckt top vin vout vss clk
*.PININFO vin:B vout:B vss:B clk:B
xfirst vin vout vss clk node
+ leaf
xsecond vout vss node other w=2u
.ends
