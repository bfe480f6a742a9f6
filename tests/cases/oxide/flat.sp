flat extracted cell known-answer deck
.lib cornerMOSlv.lib mos_tt
.include cells.spice

* GATE DRIVE
* The flat device's gate peaks 1.0 V above its source and bulk at 4.5 us.
vgate gp 0 pwl(0 0 4u 0 4.5u 1.0 5u 0 10u 0)
xdut gp 0 flat

* HIERARCHICAL PAIR
* Its p-well is 0.15 V above its deep n-well at 8 us.
.subckt pair well_drive isolation_drive
vwell well well_drive 0
visolation isolation isolation_drive 0
cwell well isolation 100f
.ends pair
vwell_pair well_pair 0 pwl(0 0 7u 0 8u 0.45 9u 0 10u 0)
visolation_pair isolation_pair 0 0.3
xpair well_pair isolation_pair pair

.control
set num_threads=1
tran 50n 10u
write oxide.raw
.endc
.end
