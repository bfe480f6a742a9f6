.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt unused a b
xleaf a b leaf
.ends unused
.subckt middle a b
xone a mid leaf
xtwo mid b
+ leaf
.ends middle
.subckt top a b
xmiddle a b middle w=1u
.ends top
