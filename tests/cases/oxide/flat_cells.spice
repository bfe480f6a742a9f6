* FLAT CELL
* Named as a flat extraction names a hierarchical cell: the schematic's
* xswitch1/well is xswitch1_well, and the devices are numbered. The first
* switch's p-well is 0.2 V above its deep n-well at 3 us. The second's p-well
* is reverse biased, and its deep n-well falls 0.1 V below the substrate at
* 6 us.
.subckt flat gate vss
vwell1 xswitch1_well vss pwl(0 0 2u 0 3u 0.4 4u 0 10u 0)
visolation1 xswitch1_isolation vss 0.2
vwell2 xswitch2_well vss -0.3
visolation2 xswitch2_isolation vss pwl(0 0.5 5u 0.5 6u -0.1 7u 0.5 10u 0.5)
vdrain xswitch1_drain vss 0.2
X0 xswitch1_drain gate xswitch1_well xswitch1_well sg13_lv_nmos w=1u l=0.13u
.ends flat
