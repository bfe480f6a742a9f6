set netlist ip/tsk_comparator.sp
if {[info exists env(LAYOUT_GDS)]} {
    set gds_path $env(LAYOUT_GDS)
} else {
    set gds_path build/layout_comparator/tsk_comparator.gds
}
set ports {vin vout vss clk vref vdiv pclk}

set pitch 0.6      ;# track and trunk pitch
set wire 0.3       ;# track, trunk and via pad width
set stub 0.2       ;# Metal2 stub width
set spacing 0.42   ;# between device rings in a row

# ROWS
# Bottom to top. A name ending in /m is placed mirrored. A centred row is
# mirror symmetric about the StrongARM's axis: each device and its partner
# from the other end take slots of the same width. A fourth list holds
# devices placed after the symmetric part, side_gap further right.
set rows {
    {input_a  centre {xdummy_input1 xinput_div1 xinput_ref1/m xdummy_input2/m}}
    {input_b  centre {xdummy_input3 xinput_ref2 xinput_div2/m xdummy_input4/m}}
    {cross_n  centre {xdummy_cross_n1 xcross_div_n xtail1 xtail2/m xcross_ref_n/m xdummy_cross_n2/m}}
    {cross_p  centre {xdummy_cross_p1 xcross_div_p xcross_ref_p/m xdummy_cross_p2/m}}
    {reset_p  centre {xdrive_div_p xbuffer_div_p xreset_drain_div xreset_out_div xequalise
                     xreset_out_ref/m xreset_drain_ref/m xbuffer_ref_p/m xdrive_ref_p/m}
                     {xstrobe_bar_p3 xarm_p1 xarm_keep xarmed_bar_p}}
    {buffer_n centre {xdrive_div_n xbuffer_div_n xbuffer_ref_n/m xdrive_ref_n/m}
                     {xarm_n2 xarm_n3 xarm_n4 xarm_n1 xarmed_bar_n xstrobe_bar_n3}}
    {vout_p  left   {xload_high xload_low xabove_p1 xabove_p2 xbelow_p1 xbelow_p2 xbelow_p3
                     xsense_p xsense_hold xready_bar_p xready_p
                     xstrobe_bar_p1 xstrobe_bar_p2 xstrobe_p xlate_p xtrigger_p xramp_charge}}
    {vout_n  left   {xabove_n1 xabove_n2 xbelow_n1 xbelow_n2 xbelow_n3 xready_bar_n xready_n
                     xsink1 xsink2 xsink3 xstrobe_bar_n1 xstrobe_bar_n2 xstrobe_n
                     xlate_n xtrigger_n xramp_reset}}
    {vin_n   left   {xclock_bar_n xclock_n xset_n1 xset_n2 xreset_n1 xreset_n2
                     xpull_high xpull_low xbelow_bar_n xenable_n1 xenable_n2
                     xenable_n3 xpass_n xstored_bar_n xkeep_n2 xkeep_n1 xgate_n1
                     xgate_n2 xpclk_n}}
    {vin_p   left   {xclock_bar_p xclock_p xset_p1 xset_p2 xreset_p1 xreset_p2
                     xbelow_bar_p xenable_p1 xenable_p2 xenable_p3 xpass_p
                     xstored_bar_p xkeep_p1 xkeep_p2 xgate_p1 xgate_p2 xpclk_p}}
}
set axis 20.4
set side_gap 1.0

# The two sides of the StrongARM get mirrored trunks and tracks. strobe and
# tail, each paired with itself, get two mirrored trunks, so they couple alike
# into both sides.
set pairs {{drain_div drain_ref} {out_div out_ref} {out_div_bar out_ref_bar} {strobe strobe} {tail tail}}

# HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {layer x y {height 0.3}} {
    set half [expr {$::wire / 2.0}]
    set rise [expr {$height / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $rise}] [expr {$x + $half}] [expr {$y + $rise}]
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    paint_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    paint_box $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc label_point {text} {
    box values -1000 -1000 -1000 -1000
    findlabel $text
    set point [lrange [box values] 0 1]
    if {[lindex $point 0] == -1000} {error "no label $text in [cellname list self]"}
    return $point
}

# Via1 with the Metal1 that each kind of terminal needs. The Via1 region
# holds exactly one cut, and the stub above or below gives the Metal2 ends.
proc contact_pad {kind x y} {
    switch $kind {
        diffusion {paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]}
        gate {paint_box metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]}
        ring {paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
        contact {return}
    }
    paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc to_um {value} {
    set scale [dict create f 1e-9 p 1e-6 n 1e-3 u 1.0]
    regexp {^([0-9.eE+-]+)([fpnu]?)$} $value -> number unit
    if {$unit eq ""} {return [expr {$number * 1e6}]}
    return [expr {$number * [dict get $scale $unit]}]
}

# NETLIST
# Device nets and sizes come from the schematic itself.
set handle [open $netlist]
set text [string map {"\n+" " "} [read $handle]]
close $handle
foreach line [split $text "\n"] {
    set line [lindex [split $line ";"] 0]
    if {![regexp {^x} $line]} {continue}
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp {^(sg13_lv_[np]mos|rhigh|cap_cmim)$} $word]} {set model $word}
    }
    regexp {w=(\S+)} $line -> w
    regexp {l=(\S+)} $line -> l
    if {$model eq "rhigh"} {lappend segment_lengths [to_um $l]}
    if {![string match sg13_lv_* $model]} {continue}
    lassign [lrange $words 1 4] drain gate source body
    set mos($name) [list $model [to_um $w] [to_um $l] $drain $gate $source $body]
}

# The ramp resistor's segments are drawn side by side, so both ends of an
# even count lie at the top.
set segments [llength $segment_lengths]
set segment_length [lindex $segment_lengths 0]
if {$segments % 2 || [llength [lsort -unique $segment_lengths]] != 1} {
    error "the ramp resistor needs an even number of equal segments"
}

# DEVICE CELLS
# One cell for each model and size, drawn by the kit's generator with gate
# contacts at both ends and no vias of its own. With a gate contact at one end
# only, or with its vias, the generator's small devices break the deck's pSD,
# Metal1 and Via1 rules. The poly contacts sit 0.2 um further out than the
# minimum, so the vias added here clear each other. The generator's labels give
# the terminal positions and are then erased, so only the top cell names nets.
proc device_cell {model w l} {
    set name [string map {. p} "${model}_w${w}_l${l}"]
    if {[info exists ::geometry($name)]} {return $name}
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${model}_defaults] [list w $w l $l topc 1 botc 1 guard 1 \
        viasrc 0 viadrn 0 viagate 0 gate_to_polycont 0.42]]
    sg13g2::${model}_draw $parameters
    set shape [dict create]
    foreach terminal {D G S B} {
        dict set shape $terminal [label_point $terminal]
    }
    select top cell
    set bounds [box values]
    erase labels
    dict set shape bounds $bounds
    set ::cell_bounds($name) $bounds
    # guard ring centre line, from the bulk label at the middle of its bottom side
    set ring_y [expr {-[lindex [dict get $shape B] 1]}]
    dict set shape ring_x [expr {[lindex $bounds 2] - ([lindex $bounds 3] - $ring_y)}]
    dict set shape ring_y $ring_y
    set ::geometry($name) $shape
    return $name
}

# x and y give the lower left corner of the cell's bounds
proc place_cell {cell instance x y {mirror 0}} {
    load tsk_comparator
    lassign $::cell_bounds($cell) x1 y1
    set orientation [expr {$mirror ? "h" : ""}]
    getcell $cell child 0 0 parent [snap [expr {$x - $x1}]] [snap [expr {$y - $y1}]] {*}$orientation
    identify $instance
}

# PLACEMENT
load tsk_comparator

# The 4 pF array is two columns of two, joined on Metal5 below and on
# TopMetal1 above. The ramp resistor and its capacitor sit above the array.
set vss_rail_y 0.25
set base 1.1

load reference_array
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 25.8 l 25.8 nx 2 ny 2}]
select top cell
set array_bounds [box values]
erase labels
set cell_bounds(reference_array) $array_bounds
place_cell reference_array xreference 0 $base
set array_centre_x [expr {-[lindex $array_bounds 0]}]
set array_top [expr {$base + [lindex $array_bounds 3] - [lindex $array_bounds 1]}]
set bar_y1 [expr {$array_top + 0.6}]
set bar_y2 [expr {$bar_y1 + 1.64}]
set upper_base [expr {$bar_y2 + 1.0}]

load ramp_resistor
box values 0 0 0 0
# The wider spacing keeps the finishing script's EXTBlock strips of
# neighbouring segments 0.31 um apart.
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] \
    [list w 0.5 l $segment_length nx $segments bar 0 res_spacing 0.68]]
set resistor_top {}
set resistor_bottom {}
for {set i 0} {$i < $segments} {incr i} {
    lappend resistor_top [label_point R1_$i]
    lappend resistor_bottom [label_point R2_$i]
}
set resistor_body [label_point B]
select top cell
set resistor_bounds [box values]
set cell_bounds(ramp_resistor) $resistor_bounds
erase labels
set resistor_x 0.0
place_cell ramp_resistor xramp_resistor $resistor_x $upper_base
set resistor_dx [expr {$resistor_x - [lindex $resistor_bounds 0]}]
set resistor_dy [expr {$upper_base - [lindex $resistor_bounds 1]}]
set resistor_top_y [expr {$upper_base + [lindex $resistor_bounds 3] - [lindex $resistor_bounds 1]}]

load ramp_capacitor
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 4.5 l 4.5}]
select top cell
set ramp_bounds [box values]
erase labels
set cell_bounds(ramp_capacitor) $ramp_bounds
set ramp_x [expr {$resistor_x + [lindex $resistor_bounds 2] - [lindex $resistor_bounds 0] + 2.0}]
place_cell ramp_capacitor xramp_capacitor $ramp_x $upper_base
set ramp_centre_x [expr {$ramp_x - [lindex $ramp_bounds 0]}]
set ramp_centre_y [expr {$upper_base - [lindex $ramp_bounds 1]}]
set content_right [expr {max(2.0 * $array_centre_x, $ramp_x + [lindex $ramp_bounds 2] - [lindex $ramp_bounds 0])}]

load tsk_comparator

# series links, alternately at the bottom and the top of the segments
for {set i 0} {$i < $segments - 1} {incr i} {
    if {$i % 2 == 0} {set ends $resistor_bottom} else {set ends $resistor_top}
    lassign [lindex $ends $i] x1 y
    lassign [lindex $ends [expr {$i + 1}]] x2
    horizontal metal2 [expr {$y + $resistor_dy}] [expr {$x1 + $resistor_dx}] [expr {$x2 + $resistor_dx}] $wire
}

# resistor channel: both ends and the guard ring
set terminals(resistor) {}
lassign [lindex $resistor_top 0] x y
lappend terminals(resistor) [list ramp_top [expr {$x + $resistor_dx}] [expr {$y + $resistor_dy}] contact]
lassign [lindex $resistor_top end] x y
lappend terminals(resistor) [list ramp [expr {$x + $resistor_dx}] [expr {$y + $resistor_dy}] contact]
set ring_y [expr {-[lindex $resistor_body 1]}]
set ring_x [expr {[lindex $resistor_bounds 0] + ([lindex $resistor_bounds 3] - $ring_y) - 0.05}]
lappend terminals(resistor) [list vss [expr {$ring_x + $resistor_dx}] [expr {$ring_y + $resistor_dy}] ring]
set channels {resistor}
set channel_side(resistor) up
set centred(resistor) 0
set channel_edge(resistor) $resistor_top_y

# device rows, across first; a terminal's height is kept from its row's top
set placed {}
foreach row $rows {
    lassign $row row_name align members side
    set entries {}
    set widths {}
    set height 0
    foreach member [concat $members $side] {
        lassign [split $member /] instance mirror
        if {![info exists mos($instance)]} {error "$instance is not in $netlist"}
        if {[lsearch $placed $instance] >= 0} {error "$instance is placed twice"}
        lappend placed $instance
        lassign $mos($instance) model w l
        set cell [device_cell $model $w $l]
        lassign [dict get $geometry($cell) bounds] bx1 by1 bx2 by2
        lappend entries [list $instance $cell [expr {$mirror eq "m"}]]
        lappend widths [expr {$bx2 - $bx1}]
        set height [expr {max($height, $by2 - $by1)}]
    }
    load tsk_comparator

    set count [llength $members]
    set slot_widths {}
    for {set i 0} {$i < $count} {incr i} {
        if {$align eq "centre"} {
            lappend slot_widths [expr {max([lindex $widths $i], [lindex $widths [expr {$count - 1 - $i}]])}]
        } else {
            lappend slot_widths [lindex $widths $i]
        }
    }
    set total [expr {[tcl::mathop::+ {*}$slot_widths] + $spacing * ($count - 1)}]
    set x [expr {$align eq "centre" ? $axis - $total / 2.0 : 0.0}]
    lappend slot_widths {*}[lrange $widths $count end]

    set devices($row_name) {}
    set terminals(${row_name}_up) {}
    set terminals(${row_name}_down) {}
    foreach entry $entries slot_width $slot_widths width $widths {
        lassign $entry instance cell mirror
        set in_side [expr {[llength $devices($row_name)] >= $count}]
        if {[llength $devices($row_name)] == $count} {
            set x [expr {$x + $side_gap}]
        }
        lassign $mos($instance) model w l drain gate source body
        set shape $geometry($cell)
        lassign [dict get $shape bounds] bx1 by1 bx2 by2
        set left [expr {$x + ($slot_width - $width) / 2.0}]
        lappend devices($row_name) [list $instance $cell $left $mirror $model]
        set origin_x [expr {$left - $bx1}]
        set flip [expr {$mirror ? -1 : 1}]
        foreach terminal {D S G} net [list $drain $source $gate] {
            lassign [dict get $shape $terminal] tx ty
            set x_point [expr {$origin_x + $flip * $tx}]
            if {$terminal eq "G"} {
                lappend terminals(${row_name}_down) [list $net $x_point [expr {-$ty - $by2}] gate $in_side]
                lappend gate_tops($row_name) [list $x_point [expr {$ty - $by2}]]
            } else {
                lappend terminals(${row_name}_up) [list $net $x_point [expr {$ty - $by2}] diffusion $in_side]
            }
        }
        # bulk through a via on the guard ring's left corner, or the right one when mirrored
        set ring_x [expr {$origin_x - $flip * ([dict get $shape ring_x] + 0.05)}]
        lappend terminals(${row_name}_up) [list $body $ring_x [expr {[dict get $shape ring_y] - $by2}] ring $in_side]
        set x [expr {$x + $slot_width + $spacing}]
    }
    set row_height($row_name) $height
    set content_right [expr {max($content_right, $x)}]
    lappend channels ${row_name}_down ${row_name}_up
    set channel_side(${row_name}_down) down
    set channel_side(${row_name}_up) up
    set centred(${row_name}_down) [expr {$align eq "centre"}]
    set centred(${row_name}_up) [expr {$align eq "centre"}]
}
foreach instance [array names mos] {
    if {[lsearch $placed $instance] < 0} {error "$instance is not placed"}
}

# CAPACITOR LINKS
# The array's bottom plates meet a Metal5 rail under the block, and the ramp
# capacitor's plate leaves on a Metal5 line. The top plates rise on TopMetal1
# and drop through TopVia1 to Metal5 lines.
set column_x [list [expr {$array_centre_x - 13.8}] [expr {$array_centre_x + 13.8}]]
lappend m5_links(vss) [list $vss_rail_y 0]
foreach x $column_x {
    paint_box metal5 [expr {$x - 0.5}] $vss_rail_y [expr {$x + 0.5}] $base
}
lappend m5_links(vss) [list [expr {$ramp_centre_y - 1.0}] [expr {$ramp_centre_x + 2.0}]]

set via_x1 [expr {2.0 * $array_centre_x + 0.5}]
foreach x $column_x {
    paint_box metal6 [expr {$x - 0.82}] $array_top [expr {$x + 0.82}] $bar_y1
}
paint_box metal6 [expr {[lindex $column_x 0] - 0.82}] $bar_y1 [expr {$via_x1 + 1.64}] $bar_y2
paint_box via5 [expr {$via_x1 + 0.37}] [expr {$bar_y1 + 0.37}] [expr {$via_x1 + 1.27}] [expr {$bar_y2 - 0.37}]
lappend m5_links(vref) [list [expr {($bar_y1 + $bar_y2) / 2.0}] [expr {$via_x1 + 0.82}]]

set plate_top [expr {$ramp_centre_y + 2.05}]
set pad_y1 [expr {$ramp_centre_y + 2.85 + 0.6}]
set pad_y2 [expr {$pad_y1 + 1.64}]
paint_box metal6 [expr {$ramp_centre_x - 0.82}] [expr {$plate_top - 0.5}] [expr {$ramp_centre_x + 0.82}] $pad_y2
paint_box via5 [expr {$ramp_centre_x - 0.45}] [expr {$pad_y1 + 0.37}] [expr {$ramp_centre_x + 0.45}] [expr {$pad_y2 - 0.37}]
lappend m5_links(ramp) [list [expr {($pad_y1 + $pad_y2) / 2.0}] $ramp_centre_x]

# NETS KEPT APART
# The level shifter's outputs are held only by weak loads between edges.
# Beside each other they coupled 13.7 fF, and the falling one kicked the
# other 0.11 V below ground. Beside strobe, high_bar was kicked 80 mV above
# vout as the strobe rose. Either put 1.35 V on the gates that they drive, so
# neither shares a neighbouring track or trunk slot with the other or with a
# swinging net of the vout logic. The rail detector's sense node is held as
# weakly and gets the same rule. With the early reset, latch_div and latch_ref
# return high while clk is still low, and latch_ref beside high_bar lifted it
# 62 mV over vout. set_gate keeps off above and below, which pulled it 50 mV
# below ground at a decision, under the level shifter's pull-down on vout.
set apart {}
foreach output {high high_bar sense} {
    foreach aggressor {high high_bar strobe strobe_bar late late_bar above below armed armed_bar latch_div latch_ref} {
        if {$aggressor ne $output} {
            dict lappend apart $output $aggressor
            dict lappend apart $aggressor $output
        }
    }
}
foreach aggressor {above below} {
    dict lappend apart set_gate $aggressor
    dict lappend apart $aggressor set_gate
}

# True if a net to keep apart from this one runs beside it, in the place
# either side of index in the table, within margin of low to high.
proc beside_apart {table index net low high margin} {
    upvar #0 $table places
    if {![dict exists $::apart $net]} {return 0}
    set others [dict get $::apart $net]
    foreach side [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {![info exists places($side)]} {continue}
        foreach used $places($side) {
            lassign $used used_net used_low used_high
            if {[lsearch -exact $others $used_net] >= 0 && $low < $used_high + $margin
                && $high > $used_low - $margin} {return 1}
        }
    }
    return 0
}

# TRUNKS
# A net on more than one channel gets a Metal4 trunk, as does every port and
# every capacitor plate. Ports take slots at the right edge. Any other trunk
# takes the free slot nearest the middle of its terminals, so its tracks stay
# short, and the StrongARM's pairs take mirrored slots. A slot is shared by
# trunks whose channels do not overlap. Terminals in a side group count only
# for a net that has no other, so a side group leaves the trunks of the
# strobe delay where they were tuned.
foreach channel $channels {
    set index [lsearch $channels $channel]
    foreach terminal $terminals($channel) {
        lassign $terminal net x y kind in_side
        if {![info exists net_channels($net)] || [lsearch $net_channels($net) $index] < 0} {
            lappend net_channels($net) $index
        }
        if {$in_side eq "" || !$in_side} {
            lappend net_xs($net) $x
        } else {
            lappend side_xs($net) $x
        }
    }
}
foreach net [array names side_xs] {
    if {![info exists net_xs($net)]} {set net_xs($net) $side_xs($net)}
}
foreach port $ports {
    if {![info exists net_channels($port)]} {error "port $port has no terminal"}
}
foreach net [array names m5_links] {
    lappend net_channels($net) -1
    foreach link $m5_links($net) {lappend net_xs($net) [lindex $link 1]}
}
set trunk_nets {}
foreach net [lsort [array names net_channels]] {
    if {[llength $net_channels($net)] > 1 || [lsearch $ports $net] >= 0} {lappend trunk_nets $net}
}

proc span_of {net} {
    return [list [tcl::mathfunc::min {*}$::net_channels($net)] [tcl::mathfunc::max {*}$::net_channels($net)]]
}

proc slot_free {slot span {net ""}} {
    if {$slot < 0} {return 0}
    lassign $span low high
    if {[info exists ::slots($slot)]} {
        foreach used $::slots($slot) {
            lassign $used used_low used_high
            if {$low <= $used_high && $high >= $used_low} {return 0}
        }
    }

    # channel indices, so spans that share one overlap
    return [expr {![beside_apart ::slot_nets $slot $net $low $high 0.5]}]
}

proc middle {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

set edge_x [expr {$content_right + 1.0 + $pitch}]
set axis_slots [expr {round(2.0 * $axis / $pitch)}]
foreach net $trunk_nets {
    if {[info exists trunk_x($net)]} {continue}
    if {[lsearch $ports $net] >= 0} {
        set trunk_x($net) $edge_x
        set edge_x [expr {$edge_x + $pitch}]
        continue
    }
    set partner ""
    foreach pair $pairs {
        if {[lindex $pair 0] eq $net} {set partner [lindex $pair 1]}
    }
    set xs $net_xs($net)
    if {$partner ne ""} {
        foreach x $net_xs($partner) {lappend xs [expr {2.0 * $axis - $x}]}
    }
    set wanted [expr {round([middle $xs] / $pitch)}]
    for {set step 0} {$step < 2000} {incr step} {
        set slot [expr {$wanted + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {![slot_free $slot [span_of $net] $net]} {continue}
        if {$partner eq ""} {break}
        set mirror_slot [expr {$axis_slots - $slot}]
        if {$mirror_slot != $slot && [slot_free $mirror_slot [span_of $partner] $partner]} {break}
    }
    lappend slots($slot) [span_of $net]
    lappend slot_nets($slot) [concat $net [span_of $net]]
    set trunk_x($net) [expr {$slot * $pitch}]
    if {$partner eq $net} {
        lappend slots($mirror_slot) [span_of $net]
        lappend slot_nets($mirror_slot) [concat $net [span_of $net]]
        set twin_x($net) [expr {$mirror_slot * $pitch}]
    } elseif {$partner ne ""} {
        lappend slots($mirror_slot) [span_of $partner]
        lappend slot_nets($mirror_slot) [concat $partner [span_of $partner]]
        set trunk_x($partner) [expr {$mirror_slot * $pitch}]
    }
}

# TRACKS
# In each channel a net's Metal3 runs from its leftmost terminal to its
# rightmost, or to its trunk. Runs that do not meet share a track. In the
# centred rows a pair's runs are mirror images and share one where they do
# not meet, and strobe's second trunk is joined there only.
set gap 0.5

proc fits {track left right {net ""}} {
    if {[info exists ::occupied($track)]} {
        foreach used $::occupied($track) {
            lassign $used used_left used_right
            if {$left < $used_right + $::gap && $right > $used_left - $::gap} {return 0}
        }
    }

    return [expr {![beside_apart ::occupant $track $net $left $right 0.0]}]
}

foreach channel $channels {
    array unset occupied
    array unset occupant
    set nets {}
    foreach terminal $terminals($channel) {
        set net [lindex $terminal 0]
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    foreach net $nets {
        set xs {}
        foreach terminal $terminals($channel) {
            if {[lindex $terminal 0] eq $net} {lappend xs [lindex $terminal 1]}
        }
        if {[info exists trunk_x($net)]} {lappend xs $trunk_x($net)}
        if {[info exists twin_x($net)] && $centred($channel)} {lappend xs $twin_x($net)}
        set left [expr {[tcl::mathfunc::min {*}$xs] - $wire / 2.0}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + $wire / 2.0, $left + 0.5)}]
        set run($net) [list $left $right]
    }
    foreach pair $pairs {
        lassign $pair first second
        if {!$centred($channel)} {continue}
        if {[lsearch $nets $first] < 0 || [lsearch $nets $second] < 0} {continue}
        lassign $run($first) left right
        lassign $run($second) other_left other_right
        set left [expr {min($left, 2.0 * $axis - $other_right)}]
        set right [expr {max($right, 2.0 * $axis - $other_left)}]
        set run($first) [list $left $right]
        set run($second) [list [expr {2.0 * $axis - $right}] [expr {2.0 * $axis - $left}]]
    }
    set order [lsort -real -index 1 [lmap net $nets {list $net [lindex $run($net) 0]}]]
    set count 0
    foreach item $order {
        set net [lindex $item 0]
        if {[info exists track_of($channel,$net)]} {continue}
        set partner ""
        foreach pair $pairs {
            if {[lindex $pair 0] eq $net && [lsearch $nets [lindex $pair 1]] >= 0 && $centred($channel)} {
                set partner [lindex $pair 1]
            }
        }
        lassign $run($net) left right
        if {$partner ne ""} {
            lassign $run($partner) other_left other_right
            if {$other_left < $right + $gap && $other_right > $left - $gap} {set partner ""}
        }
        for {set track 0} {1} {incr track} {
            if {![fits $track $left $right $net]} {continue}
            if {$partner eq ""} {break}
            lassign $run($partner) other_left other_right
            if {[fits $track $other_left $other_right $partner]} {break}
        }
        foreach chosen [concat $net $partner] {
            set track_of($channel,$chosen) $track
            lappend occupied($track) $run($chosen)
            lappend occupant($track) [concat $chosen $run($chosen)]
        }
        set count [expr {max($count, $track + 1)}]
    }
    foreach net $nets {set run_of($channel,$net) $run($net)}
    set track_count($channel) $count
}

# STACKING
set channel_edge(resistor) $resistor_top_y
set y [expr {max($resistor_top_y + $pitch * ($track_count(resistor) + 1), $bar_y2 + 1.0)}]
foreach row $rows {
    set row_name [lindex $row 0]
    set bottom [expr {$y + $pitch * ($track_count(${row_name}_down) + 1)}]
    set top [expr {$bottom + $row_height($row_name)}]
    set channel_edge(${row_name}_down) $bottom
    set channel_edge(${row_name}_up) $top
    set row_top($row_name) $top
    set y [expr {$top + $pitch * ($track_count(${row_name}_up) + 1)}]
}

# DEVICES
foreach row $rows {
    set row_name [lindex $row 0]
    set top $row_top($row_name)
    set pmos_left ""
    foreach device $devices($row_name) {
        lassign $device instance cell left mirror model
        lassign [dict get $geometry($cell) bounds] bx1 by1 bx2 by2
        place_cell $cell $instance $left [expr {$top - ($by2 - $by1)}] $mirror
        if {$model eq "sg13_lv_pmos"} {
            if {$pmos_left eq ""} {set pmos_left $left}
            set pmos_right [expr {$left + $bx2 - $bx1}]
        }
    }
    # one n-well over the row, so neighbouring wells merge
    if {$pmos_left ne ""} {
        paint_box nwell $pmos_left [expr {$top - $row_height($row_name)}] $pmos_right $top
    }
    # the top gate contact only gets Metal1 enough for its area
    if {[info exists gate_tops($row_name)]} {
        foreach point $gate_tops($row_name) {
            lassign $point x dy
            paint_box metal1 [expr {$x - 0.25}] [expr {$top + $dy - 0.105}] [expr {$x + 0.25}] [expr {$top + $dy + 0.105}]
        }
    }
}

# ROUTES
# Sources, drains and rings rise on Metal2 to tracks above their row, gates
# fall to tracks below it.
proc track_y {channel net} {
    set offset [expr {$::pitch * ($::track_of($channel,$net) + 1)}]
    if {$::channel_side($channel) eq "up"} {
        return [expr {$::channel_edge($channel) + $offset}]
    }
    return [expr {$::channel_edge($channel) - $offset}]
}

foreach channel $channels {
    if {$channel eq "resistor"} {
        set top 0
    } else {
        set top $row_top([regsub {_(up|down)$} $channel ""])
    }
    foreach terminal $terminals($channel) {
        lassign $terminal net x y kind
        set y [expr {$y + $top}]
        set level [track_y $channel $net]
        contact_pad $kind $x $y
        set start [expr {$level > $y ? $y - 0.145 : $y + 0.145}]
        vertical metal2 $x $start $level $stub
        via via2 $x $level
    }
    foreach name [array names run_of $channel,*] {
        set net [lindex [split $name ,] 1]
        lassign $run_of($name) left right
        set level [track_y $channel $net]
        horizontal metal3 $level $left $right $wire
        if {[info exists twin_x($net)] && $centred($channel)} {via via3 $twin_x($net) $level}
        if {[info exists trunk_x($net)]} {
            via via3 $trunk_x($net) $level
            lappend trunk_ys($net) $level
        }
        if {![info exists label_at($net)]} {set label_at($net) [list [expr {$left + 0.15}] $level]}
    }
}

foreach net [array names m5_links] {
    foreach link $m5_links($net) {
        lassign $link link_y link_x
        set end [expr {$trunk_x($net) + ($trunk_x($net) > $link_x ? 0.25 : -0.25)}]
        horizontal metal5 $link_y $link_x $end 0.5
        via via4 $trunk_x($net) $link_y
        lappend trunk_ys($net) $link_y
    }
}

foreach net $trunk_nets {
    set low [tcl::mathfunc::min {*}$trunk_ys($net)]
    set high [tcl::mathfunc::max {*}$trunk_ys($net)]
    vertical metal4 $trunk_x($net) [expr {$low - $wire / 2.0}] [expr {$high + $wire / 2.0}] $wire
    # the second trunk runs as far as the first, so both cross the same tracks
    if {[info exists twin_x($net)]} {
        vertical metal4 $twin_x($net) [expr {$low - $wire / 2.0}] [expr {$high + $wire / 2.0}] $wire
    }
    set trunk_top($net) $high
}

# LABELS
# Ports on their trunks. Every other routed net is named once, on a track,
# so benches can probe it in the extracted netlist.
set index 1
foreach port $ports {
    set x $trunk_x($port)
    set y $trunk_top($port)
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $port center metal4
    port make $index
    incr index
}
foreach net [lsort [array names label_at]] {
    if {[lsearch $ports $net] >= 0} {continue}
    lassign $label_at($net) x y
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $net center metal3
}

# OUTPUT
select top cell
puts "tsk_comparator: [box width] um by [box height] um"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
