oxide reader known-answer deck
.lib cornerMOSlv.lib mos_tt
.include cells.spice

* GATE AND DRAIN DRIVES
* Device xdut.xcore.xmp peaks at 1.25 V gate to drain at 5 us. Device
* xdut.xcore.xmn peaks at 1.10 V gate to source at 3 us, and at 1.50 V at 9 us.
VGP gp 0 PWL(0 0.2 4u 0.2 5u 1.0 6u 0.2 10u 0.2)
vdp dp 0 pwl(0 0 4u 0 5u -0.25 6u 0 10u 0)
vgn gn gnd pwl(0 0 2u 0 3u 1.1 4u 0 8u 0 9u 1.5 10u 0)

xdut gp dp gn gnd outer

.control
set num_threads=1
tran 50n 10u
set filetype=binary
write oxide.raw
set filetype=ascii
write oxide_ascii.raw
.endc
.end
