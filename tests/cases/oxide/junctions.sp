well junction known-answer deck
.lib cornerMOSlv.lib mos_tt
.include cells.spice

* GATE AND DRAIN DRIVES
VGP gp 0 PWL(0 0.2 4u 0.2 5u 1.0 6u 0.2 10u 0.2)
vdp dp 0 pwl(0 0 4u 0 5u -0.25 6u 0 10u 0)
vgn gn gnd pwl(0 0 2u 0 3u 1.1 4u 0 8u 0 9u 1.5 10u 0)
xdut gp dp gn gnd outer

* SWITCH WELLS
.subckt wells well_drive isolation_drive
vwell well well_drive 0
visolation isolation isolation_drive 0
cwell well isolation 100f
.ends wells

* WELL DRIVES
* First: p-well 0.25 V above its deep n-well at 3 us, and 0.6 V below it at
* 8 us. Second: deep n-well 0.15 V below the substrate at 6 us, with its
* p-well reverse biased throughout. The third pair has no deep n-well node.
vwell_first well_first 0 pwl(0 0 2u 0 3u 0.75 4u 0 10u 0)
visolation_first isolation_first 0 pwl(0 0.5 7u 0.5 8u 1.1 9u 0.5 10u 0.5)
xfirst well_first isolation_first wells
vwell_second well_second 0 -0.5
visolation_second isolation_second 0 pwl(0 0.3 5u 0.3 6u -0.15 7u 0.3 10u 0.3)
xsecond well_second isolation_second wells
vwell_third xthird.well 0 pwl(0 0 1u 0 2u 0.9 3u 0)

.control
set num_threads=1
tran 50n 10u
write oxide.raw
.endc
.end
