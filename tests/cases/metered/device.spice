.subckt top vin vout vss
xfirst vin vout vss leaf
r1 vout vss 1k
.ends
