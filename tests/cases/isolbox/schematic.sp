* A pump of two switches, each with its deep n-well's isolbox
.subckt switch send receive vss
xpass send gate receive well sg13_lv_nmos w=1u l=0.3u
xisolation isolation receive send isolation sg13_lv_pmos w=0.5u l=0.3u
xisolbox well isolation vss isolbox w=13.45u l=14.25u
.ends switch

.subckt pump vin vout vss
xfirst vin middle vss switch
xsecond middle vout vss switch
.ends pump
