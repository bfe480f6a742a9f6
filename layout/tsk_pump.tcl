if {[info exists env(LAYOUT_GDS)]} {
    set gds_path $env(LAYOUT_GDS)
} else {
    set gds_path build/layout/tsk_pump.gds
}

set netlist ip/tsk_pump.sp

set stub 0.2         ;# Metal2 stub width
set wire 0.3         ;# Metal3 track and Metal4 trunk width
set pitch 0.6        ;# track pitch
set strap 3.0        ;# stage node straps on TopMetal1

# HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    paint_box $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Vias from one metal up to another, each level a square pad
proc stack_at {x y bottom top} {
    set vias {{} via1 via2 via3 via4 via5}
    set metals {{} m1 m2 m3 m4 m5 m6}
    for {set level $bottom} {$level < $top} {incr level} {
        square [lindex $vias $level] $x $y 0.5
    }
    for {set level $bottom} {$level <= $top} {incr level} {
        square [lindex $metals $level] $x $y [expr {$level == 6 ? 0.82 : 0.6}]
    }
}

proc to_um {value} {
    set scale [dict create f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3]
    if {![regexp {^([0-9.eE+-]+)([fpnum]?)$} $value -> number unit]} {error "bad size $value"}
    if {$unit eq ""} {return [expr {$number * 1e6}]}
    return [expr {$number * [dict get $scale $unit]}]
}

proc label_point {text} {
    box values -1000um -1000um -1000um -1000um
    findlabel $text
    set point [lrange [box values] 0 1]
    if {[lindex $point 0] == -1000} {error "no label $text in [cellname list self]"}
    return $point
}

# NETLIST
# Every size comes from the schematic, so a size changed there reaches the
# layout at the next build.
set handle [open $netlist]
set text [string map {"\n+" " "} [read $handle]]
close $handle
set part ""
foreach line [split $text "\n"] {
    set line [lindex [split $line ";"] 0]
    if {[regexp {^\.subckt\s+(\S+)} $line -> part]} {continue}
    if {![regexp {^x} $line]} {continue}
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {set model $word}
    }
    set w ""
    set l ""
    regexp {\sw=(\S+)} $line -> w
    regexp {\sl=(\S+)} $line -> l
    switch -glob -- "$part $model" {
        "tsk_pump_switch sg13_lv_*" {set mos($name) [list $model [to_um $w] [to_um $l]]}
        "tsk_pump_switch cap_cmim" {set boost($name) [list [to_um $w] [to_um $l]]}
        "tsk_pump_switch isolbox" {set isolbox [list [to_um $w] [to_um $l]]}
        "tsk_pump_branch cap_cmim" {
            if {![regexp {^xstage([0-9])_[0-9]+$} $name -> stage]} {error "$name is not a stage unit"}
            lappend stage_units($stage) [list [to_um $w] [to_um $l]]
        }
        "tsk_pump cap_cmim" {lappend output_units [list [to_um $w] [to_um $l]]}
    }
}

foreach name {xin xout xclamp_in xclamp_out xwell_send xwell_receive xisolation_send xisolation_receive} {
    if {![info exists mos($name)]} {error "no $name in $netlist"}
}
foreach name {xboost_in xboost_out} {
    if {![info exists boost($name)]} {error "no $name in $netlist"}
}
if {![info exists isolbox]} {error "no isolbox in $netlist"}

# The isolbox's size is its outer one, with the n-well ring that the kit's
# generator draws 0.425 um past the deep n-well.
set ring_out 0.425
lassign $isolbox outer_width outer_length
set well_width [expr {$outer_width - 2 * $ring_out}]
set well_length [expr {$outer_length - 2 * $ring_out}]

# All units of an array must be alike and square, at most 30 um a side.
proc unit_side {units what} {
    if {[llength [lsort -unique $units]] != 1} {error "the $what units differ"}
    lassign [lindex $units 0] w l
    if {$w != $l || $w > 30.0} {error "the $what units must be square and at most 30 um"}
    return $w
}
set stage_count [llength $stage_units(1)]
set stage_side [unit_side [concat $stage_units(1) $stage_units(2) $stage_units(3)] stage]
foreach stage {2 3} {
    if {[llength $stage_units($stage)] != $stage_count} {error "stage $stage has another unit count"}
}
set stage_strips 2
if {$stage_count % $stage_strips} {error "a stage needs an even unit count"}
set output_side [unit_side $output_units output]
set output_columns 14
if {[llength $output_units] % $output_columns} {error "the output units do not fill $output_columns columns"}

# DEVICE CELLS
# One cell for each model and size, drawn by the kit's generator with gate
# contacts at both ends and no vias of its own, as in the comparator. The
# generator's labels give the terminal places and are then erased.
proc device_cell {model w l} {
    set name [string map {. p} "tsk_pump_${model}_w${w}_l${l}"]
    if {[info exists ::geometry($name)]} {return $name}
    load $name
    box values 0 0 0 0
    sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] [list w $w l $l topc 1 botc 1 guard 1 \
        viasrc 0 viadrn 0 viagate 0 gate_to_polycont 0.42]]
    set shape [dict create]
    foreach terminal {D G S B} {
        dict set shape $terminal [label_point $terminal]
    }
    select top cell
    erase labels
    lassign [box values] x1 y1 x2 y2
    dict set shape half_width $x2
    dict set shape half_height $y2
    # guard ring centre line, from the bulk label at the middle of its bottom side
    set ring_y [expr {-[lindex [dict get $shape B] 1]}]
    dict set shape ring_x [expr {$x2 - ($y2 - $ring_y)}]
    dict set shape ring_y $ring_y
    set ::geometry($name) $shape
    return $name
}

proc capacitor_cell {name side nx ny} {
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side nx $nx ny $ny doports 0]]
    select top cell
    erase labels
}

foreach name [array names mos] {
    lassign $mos($name) model w l
    set cell_of($name) [device_cell $model $w $l]
}
foreach name {xboost_in xboost_out} {
    lassign $boost($name) w l
    if {$w != $l} {error "$name must be square"}
    capacitor_cell tsk_pump_$name $w 1 1
}
capacitor_cell tsk_pump_stage $stage_side $stage_strips [expr {$stage_count / $stage_strips}]
capacitor_cell tsk_pump_output $output_side $output_columns [expr {[llength $output_units] / $output_columns}]

# SWITCH PAIR
# Drawn once for branch A, with the stage nodes to its left and the boost
# trunks to its right. Branch B places it mirrored. The origin is the deep
# n-well's lower left corner. The twins stand side by side at the top of the
# p-well, the clamps under their gates and the p-well selectors beside them.
# The deep n-well selectors sit in their own n-well right of the ring.
load tsk_pump_switch

proc half {name key} {
    return [dict get $::geometry($::cell_of($name)) $key]
}

# At the device's centre. A mirrored device has its drain on the right.
proc place_device {name x y {mirror 0}} {
    set cell $::cell_of($name)
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 {*}[expr {$mirror ? "h" : ""}]
    identify $name
    set ::placed($name) [list $x $y [expr {$mirror ? -1 : 1}]]
}

proc terminal {name which} {
    lassign $::placed($name) x y flip
    set shape $::geometry($::cell_of($name))
    lassign [dict get $shape [string index $which 0]] tx ty
    if {$which eq "Gbottom"} {set ty [expr {-$ty}]}
    return [list [expr {$x + $flip * $tx}] [expr {$y + $ty}]]
}

# Via1 with the Metal1 that each kind of terminal needs
proc contact_pad {kind x y} {
    switch $kind {
        diffusion {paint_box m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]}
        gate {paint_box m1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]}
    }
    square via1 $x $y 0.1
}

# A terminal's Metal2 stub to a Metal3 track, which it joins through a Via2
proc stub_to {name which level} {
    lassign [terminal $name $which] x y
    contact_pad [expr {[string match G* $which] ? "gate" : "diffusion"}] $x $y
    set start [expr {$level > $y ? $y - 0.145 : $y + 0.145}]
    vertical m2 $x $start $level $::stub
    square via2 $x $level 0.15
    return $x
}

# Metal1 from a drain to its own guard ring's near side
proc drain_to_ring {name} {
    lassign [terminal $name D] x y
    lassign $::placed($name) cx cy flip
    set ring [expr {$cx - $flip * [half $name ring_x]}]
    paint_box m1 [expr {$ring - $flip * 0.08}] [expr {$y - 0.1}] [expr {$x + $flip * 0.13}] [expr {$y + 0.1}]
}

# Device bounds stay 0.93 um inside the deep n-well, which holds their
# active area 1.24 um inside it.
set margin 0.93

# deep n-well with its ring, from the kit's generator
# The generator's ring overlaps the deep n-well by 0.365 um, but around
# transistors in the p-well the kit's rules want 0.62 um, so the ring is
# widened inward to 0.7 um.
box values 0um 0um [snap $well_width]um [snap $well_length]um
sg13g2::deep_nwell_draw
set ring_in 0.7
set ring_line 0.03      ;# its Metal1 centre line past the deep n-well
paint_box nwell -$ring_out -$ring_out $ring_in [expr {$well_length + $ring_out}]
paint_box nwell [expr {$well_width - $ring_in}] -$ring_out [expr {$well_width + $ring_out}] [expr {$well_length + $ring_out}]
paint_box nwell -$ring_out -$ring_out [expr {$well_width + $ring_out}] $ring_in
paint_box nwell -$ring_out [expr {$well_length - $ring_in}] [expr {$well_width + $ring_out}] [expr {$well_length + $ring_out}]

# twins
set row1_top [expr {$well_length - $margin}]
set cy1 [expr {$row1_top - [half xin half_height]}]
set row1_bottom [expr {$row1_top - 2 * [half xin half_height]}]
set sx_clamp [lindex [dict get $geometry($cell_of(xclamp_in)) S] 0]
set x_in [expr {$margin + [half xclamp_in half_width] + $sx_clamp}]
set x_out [expr {$x_in + [half xin half_width] + [half xout half_width]}]
place_device xin $x_in $cy1
place_device xout $x_out $cy1

# clamps under the twins' gates, mirrored so each drain meets its gate line
set row2_top [expr {$row1_bottom - 3 * $pitch}]
set cy2_clamp [expr {$row2_top - [half xclamp_in half_height]}]
set cy2_well [expr {$row2_top - [half xwell_send half_height]}]
place_device xclamp_in [expr {$x_in - $sx_clamp}] $cy2_clamp 1
place_device xclamp_out [expr {$x_out - $sx_clamp}] $cy2_clamp 1
set clamp_gap [expr {($x_out - $x_in) - 2 * [half xclamp_in half_width]}]
if {$clamp_gap < 0} {error "the clamps overlap"}

# p-well selectors
set x_well_send [expr {$x_out - $sx_clamp + [half xclamp_out half_width] + 0.1 + [half xwell_send half_width]}]
set x_well_receive [expr {$x_well_send + [half xwell_send half_width] + [half xwell_receive half_width]}]
if {$x_well_receive + [half xwell_receive half_width] > $well_width - $margin} {error "the p-well selectors do not fit"}
place_device xwell_send $x_well_send $cy2_well
place_device xwell_receive $x_well_receive $cy2_well
set row2_bottom [expr {min($cy2_clamp - [half xclamp_in half_height], $cy2_well - [half xwell_send half_height])}]

# deep n-well selectors
# Their n-well stands 0.62 um clear of the ring. Joined to it, the two made
# a shape from which the kit's rules derive a buried layer beside the deep
# n-well, too close to it.
set x_iso_send [expr {$well_width + $ring_out + 0.62 + [half xisolation_send half_width]}]
set x_iso_receive [expr {$x_iso_send + [half xisolation_send half_width] + [half xisolation_receive half_width]}]
place_device xisolation_send $x_iso_send $cy2_well
place_device xisolation_receive $x_iso_receive $cy2_well

# TRACKS
# Metal3 tracks: over the twins, in the channel above the second row, and
# under it, where the gates of that row fall.
set send_top [expr {$cy1 + 1.0}]
set receive_top [expr {$cy1 - 1.0}]
set send_mid [expr {$row2_top + $pitch}]
set receive_mid [expr {$row2_top + 2 * $pitch}]
set clamp_low [expr {$row2_bottom - $pitch}]
set receive_low [expr {$row2_bottom - 2 * $pitch}]
set send_low [expr {$row2_bottom - 3 * $pitch}]

set send_trunk -1.9       ;# Metal4 trunks left of the ring
set receive_trunk -1.3
set clamp_trunk [expr {$x_iso_receive + [half xisolation_receive half_width] + 0.6}]

# The twins' drains and sources meet the tracks over the device through a
# stacked Via1 and Via2, so no stub runs beside the gates' lines.
foreach {name which level} [list xin D $send_top xout D $send_top xin S $receive_top xout S $receive_top] {
    lassign [terminal $name $which] x
    contact_pad diffusion $x $level
    square via2 $x $level 0.15
    paint_box m2 [expr {$x - 0.15}] [expr {$level - 0.25}] [expr {$x + 0.15}] [expr {$level + 0.25}]
    lappend reach($level) $x
}

foreach {name which level} [list \
    xclamp_in S $send_mid xclamp_out S $send_mid xwell_send S $send_mid xisolation_send S $send_mid \
    xwell_receive S $receive_mid xisolation_receive S $receive_mid \
    xclamp_in Gbottom $clamp_low xclamp_out Gbottom $clamp_low \
    xwell_send Gbottom $receive_low xisolation_send Gbottom $receive_low \
    xwell_receive Gbottom $send_low xisolation_receive Gbottom $send_low] {
    lappend reach($level) [stub_to $name $which $level]
}

foreach level [list $send_top $send_mid $send_low] {
    lappend reach($level) $send_trunk
}
foreach level [list $receive_top $receive_mid $receive_low] {
    lappend reach($level) $receive_trunk
}
lappend reach($clamp_low) $clamp_trunk
foreach level [array names reach] {
    set left [expr {[tcl::mathfunc::min {*}$reach($level)] - $wire / 2.0}]
    set right [expr {[tcl::mathfunc::max {*}$reach($level)] + $wire / 2.0}]
    horizontal m3 $level $left $right $wire
}

foreach name {xwell_send xwell_receive xisolation_send xisolation_receive} {
    drain_to_ring $name
}

# GUARD RINGS
# The p-well and the deep n-well join their taps through the wells too, but
# each tap gets Metal1 to the others, so that no terminal is fed only
# through a well.
proc ring_side {name side} {
    lassign $::placed($name) x
    return [expr {$x + $side * [half $name ring_x]}]
}

proc bridge {x1 x2 y} {
    paint_box m1 [expr {$x1 - 0.08}] [expr {$y - 0.1}] [expr {$x2 + 0.08}] [expr {$y + 0.1}]
}

bridge [ring_side xin 1] [ring_side xout -1] $cy1
set row2_middle [expr {($cy2_clamp + $cy2_well) / 2.0}]
bridge [ring_side xclamp_in 1] [ring_side xclamp_out -1] $row2_middle
bridge [ring_side xclamp_out 1] [ring_side xwell_send -1] $row2_middle
bridge [ring_side xwell_send 1] [ring_side xwell_receive -1] $row2_middle
set x_rise [expr {$x_in - 0.6}]
paint_box m1 [expr {$x_rise - 0.1}] [expr {$cy2_clamp + [half xclamp_in ring_y] - 0.08}] \
    [expr {$x_rise + 0.1}] [expr {$cy1 - [half xin ring_y] + 0.08}]
bridge [expr {$well_width + $ring_line}] [ring_side xisolation_send -1] $cy2_well
bridge [ring_side xisolation_send 1] [ring_side xisolation_receive -1] $cy2_well

# Every gate contact gets Metal1 enough for its area.
foreach name [array names placed] {
    foreach which {G Gbottom} {
        lassign [terminal $name $which] x y
        paint_box m1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
    }
}

# BOOST CAPACITORS
# Above the deep n-well. Each gate leaves its twin's top contact on Metal2
# and rises through a stack to a TopMetal1 tab of its capacitor's top plate.
# Each bottom plate leaves to the right on Metal5.
set gate_level [expr {$well_length + $ring_out + 0.9}]
set caps_bottom [expr {$gate_level + 1.1}]
lassign $boost(xboost_in) side_in
lassign $boost(xboost_out) side_out
set plate_in [expr {$side_in + 1.2}]      ;# Metal5 plate, 0.6 um past the MIM
set plate_out [expr {$side_out + 1.2}]
set cap_in_x [expr {$x_in + 2.0}]
set cap_in_y [expr {$caps_bottom + $plate_in / 2.0}]
set cap_out_x [expr {$cap_in_x + $plate_in / 2.0 + 0.6 + $plate_out / 2.0}]
set cap_out_y [expr {$caps_bottom + $plate_out / 2.0}]
box values [snap $cap_in_x]um [snap $cap_in_y]um [snap $cap_in_x]um [snap $cap_in_y]um
getcell tsk_pump_xboost_in child 0 0
box values [snap $cap_out_x]um [snap $cap_out_y]um [snap $cap_out_x]um [snap $cap_out_y]um
getcell tsk_pump_xboost_out child 0 0

# gate_in rises straight under its plate, and gate_out runs right on Metal3
# to its capacitor, so the two TopMetal1 tabs keep their spacing.
set gate_in_stack [lindex [terminal xin G] 0]
set gate_out_stack $cap_out_x
foreach {name stack} [list xin $gate_in_stack xout $gate_out_stack] {
    lassign [terminal $name G] gx gy
    contact_pad gate $gx $gy
    vertical m2 $gx [expr {$gy - 0.145}] $gate_level $stub
    square via2 $gx $gate_level 0.15
    if {abs($stack - $gx) > 0.001} {
        horizontal m3 $gate_level [expr {$gx - $wire / 2.0}] [expr {$stack + $wire / 2.0}] $wire
    }
    stack_at $stack $gate_level 3 6
    paint_box m6 [expr {$stack - 0.82}] $gate_level [expr {$stack + 0.82}] [expr {$caps_bottom + 0.9}]
}

# each twin's bottom gate contact down its line to its clamp's drain
foreach {twin clamp} {xin xclamp_in xout xclamp_out} {
    lassign [terminal $twin Gbottom] gx gy
    lassign [terminal $clamp D] dx dy
    if {abs($gx - $dx) > 0.001} {error "$clamp's drain is not under $twin's gate"}
    contact_pad gate $gx $gy
    contact_pad diffusion $dx $dy
    vertical m2 $gx [expr {$dy - 0.145}] [expr {$gy + 0.145}] $stub
}

set boost_edge [expr {$clamp_trunk + 1.2}]
set out_tab_y [expr {$caps_bottom + 1.6}]
set in_tab_y [expr {$caps_bottom + $plate_out + 1.6}]
paint_box m5 [expr {$cap_out_x + $plate_out / 2.0 - 0.5}] [expr {$out_tab_y - 1.0}] $boost_edge [expr {$out_tab_y + 1.0}]
paint_box m5 [expr {$cap_in_x + $plate_in / 2.0 - 0.5}] [expr {$in_tab_y - 1.0}] $boost_edge [expr {$in_tab_y + 1.0}]
set cell_top [expr {$caps_bottom + max($plate_in, $plate_out) + 0.8}]

# TRUNKS AND PINS
# send and receive rise on Metal4 trunks left of the ring to TopMetal1
# pads, send at the bottom and receive at the top, which the stage node
# straps meet. clamp runs on a trunk right of the selectors from the cell's
# bottom to its top, so either end can take its net.
set pin_x -3.5
set receive_pin [expr {$cell_top - 2.4}]
vertical m4 $send_trunk [expr {$send_low - $wire / 2.0}] [expr {$send_top + $wire / 2.0}] $wire
vertical m4 $receive_trunk [expr {$receive_low - $wire / 2.0}] [expr {$cell_top + $wire / 2.0}] $wire
foreach {x level} [list $send_trunk $send_top $send_trunk $send_mid $send_trunk $send_low \
    $receive_trunk $receive_top $receive_trunk $receive_mid $receive_trunk $receive_low] {
    square via3 $x $level 0.15
}
horizontal m4 $send_low $pin_x $send_trunk $wire
horizontal m4 $receive_pin $pin_x $receive_trunk $wire
stack_at $pin_x $send_low 4 6
stack_at $pin_x $receive_pin 4 6

set cell_bottom [expr {-$ring_out - 0.5}]
vertical m4 $clamp_trunk $cell_bottom [expr {$cell_top + $wire / 2.0}] $wire
square via3 $clamp_trunk $clamp_low 0.15

# the places that the top cell labels, in the cell's own um
set switch_points [dict create \
    gate_in [list $gate_in_stack [expr {$caps_bottom + 0.3}] m6] \
    gate_out [list $gate_out_stack [expr {$caps_bottom + 0.3}] m6] \
    well [list [expr {$x_in - [half xin ring_x]}] $cy1 m1] \
    isolation [list [expr {-$ring_line}] [expr {$well_length / 2.0}] m1]]
set switch_lowest [expr {min($cell_bottom, $send_low - 0.82)}]
set switch_top [expr {$cell_top + $wire / 2.0}]

# TOP CELL
# Branch A lies left of the axis x = 0 and branch B is its mirror image.
# From the axis outward: the four boost trunks, the switch column, the stage
# node straps, the stage capacitors, and the main plate trunks. vin runs
# along the bottom, and the output capacitor spans the top above the vout
# strap, with the vss strap on its far side.
load tsk_pump
box values 0 0 0 0

set trunk_pitch 0.8
set trunk_width 0.4
set switch_x [expr {-1.0 - ($boost_edge + 0.4 + 3 * $trunk_pitch + $trunk_width / 2.0)}]
set strap_right [expr {$switch_x + $pin_x + 0.82}]
set strap_left [expr {$strap_right - $strap}]

# Side -1 is branch A and side 1 branch B, x in the switch cell's um.
proc at_x {side x} {
    return [expr {-$side * ($::switch_x + $x)}]
}

proc span {side x1 x2} {
    set a [at_x $side $x1]
    set b [at_x $side $x2]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc top_label {name layer x y {port 0}} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port} {port make $port}
}

# vertical places
set vin_strap {0.0 6.0}
set stage_gap 5.4
set stage_height [expr {2 * ($stage_side + 1.2) + 0.6}]
set stage_length [expr {$stage_count / $stage_strips * ($stage_side + 1.8)}]
set stage_bottom 12.0
for {set stage 1} {$stage <= 3} {incr stage} {
    set stage_y($stage) [expr {$stage_bottom + ($stage - 1) * ($stage_height + $stage_gap) + $stage_height / 2.0}]
}
set strip_offset [expr {($stage_side + 1.8) / 2.0}]
set switch_y(1) [expr {$stage_bottom - $switch_lowest - 2.0}]
for {set k 2} {$k <= 4} {incr k} {
    # Each switch sends from the stage below it, and its send pad clears
    # that stage's upper strip by 3 um.
    set upper [expr {$stage_y([expr {$k - 1}]) + $strip_offset + 3.0}]
    set switch_y($k) [expr {max($upper + 0.82 - $send_low, $switch_y([expr {$k - 1}]) + $switch_top - $switch_lowest + 2.0)}]
}
set vout_strap [list [expr {$switch_y(4) + $receive_pin + 4.0}] [expr {$switch_y(4) + $receive_pin + 10.0}]]
set cross_y [expr {$switch_y(4) + $switch_lowest - 1.0}]

# SWITCHES
set names {}
foreach side {-1 1} branch {a b} {
    for {set k 1} {$k <= 4} {incr k} {
        box values [snap [at_x $side 0]]um [snap $switch_y($k)]um [snap [at_x $side 0]]um [snap $switch_y($k)]um
        getcell tsk_pump_switch child 0 0 {*}[expr {$side > 0 ? "h" : ""}]
        identify xbranch_${branch}_xswitch$k
        dict for {net place} $switch_points {
            lassign $place x y layer
            lappend names [list xbranch_${branch}_xswitch${k}_$net $layer [at_x $side $x] [expr {$switch_y($k) + $y}]]
        }
    }
}

# BOOST TRUNKS
# Metal4 from the bottom edge to the last switch that each serves. Each
# capacitor's Metal5 tab runs on over the trunks to its own.
set trunk_order {y_out x_out y_in x_in}
foreach net $trunk_order {
    set trunk_cell_x($net) [expr {$boost_edge + 0.4 + [lsearch $trunk_order $net] * $trunk_pitch}]
}
foreach side {-1 1} branch {a b} {
    for {set k 1} {$k <= 4} {incr k} {
        set phase [expr {$k % 2 ? "y" : "x"}]
        foreach which {in out} tab_y [list $in_tab_y $out_tab_y] {
            set net ${phase}_$which
            set y [expr {$switch_y($k) + $tab_y}]
            lassign [span $side $boost_edge [expr {$trunk_cell_x($net) + 0.3}]] x1 x2
            paint_box m5 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
            square via4 [at_x $side $trunk_cell_x($net)] $y 0.15
            set top_of($net) $y
        }
    }
    foreach net $trunk_order {
        set x [at_x $side $trunk_cell_x($net)]
        vertical m4 $x 0.0 [expr {$top_of($net) + 0.3}] $trunk_width
        lappend ports [list ${branch}_boost_$net m4 $x 0.5]
    }
}

# STAGE NODES
# TopMetal1 straps left of the switch column. Node k runs from switch k's
# receive pad to switch k+1's send pad and takes both strips of stage k.
set stage_right [expr {$strap_left - 3.0}]
set stage_x [expr {$stage_right - $stage_length / 2.0}]
set stage_left [expr {$stage_right - $stage_length}]
foreach side {-1 1} branch {a b} {
    set strap_x [span $side [expr {$strap_left - $switch_x}] [expr {$strap_right - $switch_x}]]
    set array_x [span $side [expr {$stage_left - $switch_x}] [expr {$stage_right - $switch_x}]]
    set centre_x [at_x $side [expr {$stage_x - $switch_x}]]
    for {set stage 1} {$stage <= 3} {incr stage} {
        box values [snap $centre_x]um [snap $stage_y($stage)]um [snap $centre_x]um [snap $stage_y($stage)]um
        getcell tsk_pump_stage child 0 0 90
        identify xbranch_${branch}_xstage$stage

        set net [expr {$stage == 3 ? "${branch}_node3" : "xbranch_${branch}_node$stage"}]
        set low [expr {$stage_y($stage) - $strip_offset - 3.0}]
        set high [expr {$switch_y([expr {$stage + 1}]) + $send_low + 0.82}]
        set low [expr {min($low, $switch_y($stage) + $receive_pin - 0.82)}]
        paint_box m6 [lindex $strap_x 0] $low [lindex $strap_x 1] $high
        foreach strip {-1 1} {
            set y [expr {$stage_y($stage) + $strip * $strip_offset}]
            # into the plate past the generator's 1.1 um end tab
            if {$side < 0} {
                paint_box m6 [expr {[lindex $array_x 1] - 1.3}] [expr {$y - 3.0}] [expr {[lindex $strap_x 0] + 1.0}] [expr {$y + 3.0}]
            } else {
                paint_box m6 [expr {[lindex $strap_x 1] - 1.0}] [expr {$y - 3.0}] [expr {[lindex $array_x 0] + 1.3}] [expr {$y + 3.0}]
            }
        }
        lappend names [list $net m6 [expr {([lindex $strap_x 0] + [lindex $strap_x 1]) / 2.0}] [expr {($low + $high) / 2.0}]]
    }

    # vin into switch 1, vout out of switch 4
    set pad_x [span $side [expr {$pin_x - 0.82}] [expr {$pin_x + 0.82}]]
    paint_box m6 [lindex $pad_x 0] [expr {[lindex $vin_strap 1] - 1.0}] [lindex $pad_x 1] [expr {$switch_y(1) + $send_low}]
    paint_box m6 [lindex $pad_x 0] [expr {$switch_y(4) + $receive_pin}] [lindex $pad_x 1] [expr {[lindex $vout_strap 0] + 1.0}]

    # main plates
    # The even trunk touches the middle stage's strips. The odd trunk, further
    # out, takes the outer stages by Metal5 links that pass the even one's ends.
    set even_x [span $side [expr {$stage_left - $switch_x - 2.0}] [expr {$stage_left - $switch_x + 0.5}]]
    set odd_x [span $side [expr {$stage_left - $switch_x - 7.0}] [expr {$stage_left - $switch_x - 3.0}]]
    set link_x [span $side [expr {$stage_left - $switch_x - 3.5}] [expr {$stage_left - $switch_x + 0.5}]]
    paint_box m5 [lindex $even_x 0] [expr {$stage_y(2) - $stage_height / 2.0}] [lindex $even_x 1] [expr {$stage_y(2) + $stage_height / 2.0}]
    paint_box m5 [lindex $odd_x 0] [expr {$stage_y(1) - $strip_offset - 3.0}] [lindex $odd_x 1] [expr {$stage_y(3) + $strip_offset + 3.0}]
    foreach stage {1 3} {
        foreach strip {-1 1} {
            set y [expr {$stage_y($stage) + $strip * $strip_offset}]
            paint_box m5 [lindex $link_x 0] [expr {$y - 3.0}] [lindex $link_x 1] [expr {$y + 3.0}]
        }
    }
    lappend ports [list ${branch}_main_odd m5 [expr {([lindex $odd_x 0] + [lindex $odd_x 1]) / 2.0}] $stage_y(2)]
    lappend ports [list ${branch}_main_even m5 [expr {([lindex $even_x 0] + [lindex $even_x 1]) / 2.0}] $stage_y(2)]

    # clamps: receive on switches 1 to 3, the other branch's node 3 on switch 4
    # The two output switches' lines cross under them at one height, A's on
    # Metal3 and B's on Metal5. Mirror images would meet, so this is the one
    # place where branch B is not branch A mirrored.
    for {set k 1} {$k <= 3} {incr k} {
        lassign [span $side $receive_trunk $clamp_trunk] x1 x2
        horizontal m4 [expr {$switch_y($k) + $cell_top}] [expr {$x1 - $wire / 2.0}] [expr {$x2 + $wire / 2.0}] $wire
    }
    set clamp_x [at_x $side $clamp_trunk]
    vertical m4 $clamp_x [expr {$cross_y - $wire / 2.0}] [expr {$switch_y(4) + $cell_bottom + 0.3}] $wire
    set other_strap [expr {-([lindex $strap_x 0] + [lindex $strap_x 1]) / 2.0}]
    if {$side < 0} {
        horizontal m3 $cross_y [expr {$clamp_x - 0.6}] [expr {$other_strap + 0.6}] $wire
        square via3 $clamp_x $cross_y 0.15
        stack_at $other_strap $cross_y 3 6
    } else {
        horizontal m5 $cross_y [expr {$other_strap - 0.6}] [expr {$clamp_x + 0.6}] $wire
        square via4 $clamp_x $cross_y 0.15
        stack_at $other_strap $cross_y 5 6
    }
}

# OUTPUT CAPACITOR
# Its bottom plates meet the vss strap on Metal5 along its top edge. Each
# column's top plate ends in the generator's 1.64 um TopMetal1 tab, which is
# led down to the vout strap. The strap keeps 1.64 um from the plates, which
# the tabs alone reach.
set output_rows [expr {[llength $output_units] / $output_columns}]
set output_pitch [expr {$output_side + 1.8}]
set output_width [expr {$output_columns * $output_pitch - 0.6}]
set output_height [expr {$output_rows * $output_pitch}]
set output_bottom [expr {[lindex $vout_strap 1] + 0.54}]
for {set column 0} {$column < $output_columns} {incr column} {
    set centre [expr {-$output_width / 2.0 + $column * $output_pitch + ($output_side + 1.2) / 2.0}]
    paint_box m6 [expr {$centre - 0.82}] [expr {[lindex $vout_strap 1] - 0.5}] [expr {$centre + 0.82}] [expr {$output_bottom + 0.5}]
}
set output_y [expr {$output_bottom + $output_height / 2.0}]
box values 0um [snap $output_y]um 0um [snap $output_y]um
getcell tsk_pump_output child 0 0
identify xoutput
set output_top [expr {$output_bottom + $output_height}]
set vss_strap [list [expr {$output_top - 0.5}] [expr {$output_top + 5.5}]]

# STRAPS
set edge [expr {-[at_x -1 [expr {$stage_left - $switch_x - 7.0}]] + 2.0}]
set edge [expr {max($edge, $output_width / 2.0 + 2.0)}]
paint_box m6 -$edge [lindex $vin_strap 0] $edge [lindex $vin_strap 1]
paint_box m6 [expr {-$output_width / 2.0}] [lindex $vout_strap 0] [expr {$output_width / 2.0}] [lindex $vout_strap 1]
paint_box m5 [expr {-$output_width / 2.0}] [lindex $vss_strap 0] [expr {$output_width / 2.0}] [lindex $vss_strap 1]
lappend ports [list vin m6 0.0 [expr {[lindex $vin_strap 0] + 1.0}]]
lappend ports [list vout m6 0.0 [expr {([lindex $vout_strap 0] + [lindex $vout_strap 1]) / 2.0}]]
lappend ports [list vss m5 0.0 [expr {([lindex $vss_strap 0] + [lindex $vss_strap 1]) / 2.0}]]

# SUBSTRATE TIE
# A substrate tap along the axis, between the two switch columns, joins the
# bottom plate of the output capacitor's middle column on Metal5 below it.
set tie_top [expr {[lindex $vout_strap 0] + 1.0}]
box values -0.3um [snap [expr {[lindex $vin_strap 1] + 2.0}]]um 0.3um [snap $tie_top]um
sg13g2::subconn_draw
stack_at 0.0 $tie_top 1 5
set column_x [expr {$output_pitch / 2.0}]
paint_box m5 -0.6 [expr {$tie_top - 0.6}] [expr {$column_x + 1.0}] [expr {$tie_top + 0.6}]
paint_box m5 [expr {$column_x - 1.0}] [expr {$tie_top - 0.6}] [expr {$column_x + 1.0}] [expr {$output_bottom + 1.0}]

# LABELS
# Ports in the schematic's order, then every other routed net once, so that
# benches probe the extracted netlist by the schematic's names.
foreach line [split $text "\n"] {
    if {[regexp {^\.subckt\s+tsk_pump\s+(.*)$} $line -> port_list]} {break}
}
set index 1
foreach port [regexp -all -inline {\S+} $port_list] {
    set found [lsearch -index 0 -inline $ports $port]
    if {$found eq ""} {error "port $port is not drawn"}
    lassign $found name layer x y
    top_label $name $layer $x $y $index
    incr index
}
if {[llength $ports] != $index - 1} {error "a drawn port is not in the schematic"}
foreach entry $names {
    lassign $entry name layer x y
    top_label $name $layer $x $y
}

# OUTPUT
select top cell
puts "tsk_pump: [box width] um by [box height] um"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
