* INNER CELL
* The p-device's source and well are driven inside, the n-device's drain
* comes down through a port.
.SUBCKT core gp dp gn dn vss
vsp sp vss 0.3
vwell well vss 1.2
XMP dp gp sp well sg13_lv_pmos w=1u
+ l=0.13u ng=1    ; continued card
xmn dn gn vss bn sg13_lv_nmos w=1u l=0.13u $ bulk above the source
vbn bn 0 0.15
.ENDS core

* OUTER CELL
.subckt outer gp dp gn vss
vdn dn vss 0.5
xcore gp dp gn dn vss core
.ends outer
