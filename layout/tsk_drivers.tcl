set netlist ip/tsk_drivers.sp
if {[info exists env(LAYOUT_GDS)]} {
    set gds_path $env(LAYOUT_GDS)
} else {
    set gds_path build/layout/tsk_drivers.gds
}

set pitch 0.6      ;# track and trunk pitch
set wire 0.3       ;# track, trunk and via pad width
set stub 0.2       ;# Metal2 stub width
set spacing 0.42   ;# between device rings in a row
set column_gap 1.8 ;# between the columns of one branch
set axis_gap 4.2   ;# between the two branches, for the vout trunk

# FLOORPLAN
# Each driver is a column. Branch A's columns run from the left edge to the
# axis, and branch B is its mirror image. Rows run from the phase inputs at
# the bottom to the pump at the top; each lists the devices of each kind of
# column, left to right in branch A.
set columns {
    {xmain_odd main}
    {xmain_even main}
    {xboost_x boost}
    {xboost_y boost}
}
set rows {
    {logic_n {boost {xn_bar xset_n1 xset_n2 xreset_n2 xreset_n1}}}
    {logic_p {boost {xp_bar xset_p1 xset_p2 xreset_p2 xreset_p1}}}
    {drive_n {main {xn1 xn2} boost {xn_in xpull_set xn_out xpull_reset}}}
    {shift_p {boost {xload_set xload_reset xp_out}}}
    {drive_p {main {xp1 xp2} boost {xp_in}}}
}
set branches {a b}

# The last stages' supplies and plates take three tracks' width where their
# sources and drains meet, and the plates keep it to the pins.
set wide_nets {vin vss a_main_odd a_main_even b_main_odd b_main_even}
set wide_channels {drive_n_up drive_p_up pins}
set wide_slots 3
set supply_slots 4

# HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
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
    paint_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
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
    }
    paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc to_um {value} {
    set scale [dict create f 1e-9 p 1e-6 n 1e-3 u 1.0]
    if {![regexp {^([0-9.eE+-]+)([fpnu]?)$} $value -> number unit]} {error "bad size $value"}
    if {$unit eq ""} {return [expr {$number * 1e6}]}
    return [expr {$number * [dict get $scale $unit]}]
}

# NETLIST
# The schematic's hierarchy is flattened from tsk_drivers down. An inner net
# takes the flat netlist's name, its instance path joined by underscores, so
# benches find it by the schematic's name.
set handle [open $netlist]
set text [string map {"\n+" " "} [read $handle]]
close $handle
set subckt ""
foreach line [split $text "\n"] {
    set line [string trim [lindex [split $line ";"] 0]]
    if {$line eq "" || [string index $line 0] eq "*"} {continue}
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        .subckt {
            set subckt [lindex $words 1]
            set subckt_ports($subckt) [lrange $words 2 end]
            set subckt_lines($subckt) {}
        }
        .ends {set subckt ""}
        x* {
            if {$subckt eq ""} {error "$netlist: instance outside a subcircuit: $line"}
            lappend subckt_lines($subckt) $words
        }
        default {error "$netlist: unexpected line: $line"}
    }
}

proc flatten {subckt path nets} {
    foreach words $::subckt_lines($subckt) {
        set name [lindex $words 0]
        set positional {}
        set options [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set options $key $value
            } else {
                lappend positional $word
            }
        }
        set model [lindex $positional end]
        set mapped {}
        foreach net [lrange $positional 0 end-1] {
            if {[dict exists $nets $net]} {
                lappend mapped [dict get $nets $net]
            } else {
                lappend mapped [join [concat $path $net] _]
            }
        }
        if {[regexp {^sg13_lv_[np]mos$} $model]} {
            set fingers [expr {[dict exists $options ng] ? [dict get $options ng] : 1}]
            set total [to_um [dict get $options w]]
            set ::mos([join [concat $path $name] /]) [list $model [expr {$total / $fingers}] \
                [to_um [dict get $options l]] $fingers {*}$mapped]
        } elseif {[info exists ::subckt_ports($model)]} {
            set inner [dict create]
            foreach port $::subckt_ports($model) net $mapped {dict set inner $port $net}
            flatten $model [concat $path $name] $inner
        } else {
            error "$::netlist: $name is a $model, which the layout does not draw"
        }
    }
}

set ports $subckt_ports(tsk_drivers)
set top_nets [dict create]
foreach port $ports {dict set top_nets $port $port}
flatten tsk_drivers {} $top_nets
set supplies {vin vss vout}
set outputs {}
set inputs {}
foreach port $ports {
    if {[lsearch $supplies $port] >= 0} {continue}
    if {[regexp {_(main|boost)_} $port]} {lappend outputs $port} else {lappend inputs $port}
}

# Each net of branch A and its image in branch B
proc partner_of {net} {
    if {[regsub {^xbranch_a_} $net xbranch_b_ other]} {return $other}
    if {[regsub {^xbranch_b_} $net xbranch_a_ other]} {return $other}
    if {[regsub {^a_} $net b_ other]} {return $other}
    if {[regsub {^b_} $net a_ other]} {return $other}
    return ""
}

# DEVICE CELLS
# One cell for each model and size, drawn by the kit's generator with gate
# contacts at both ends, the fingers' gates joined and no vias of its own.
# The poly contacts sit 0.2 um further out than the minimum, so the vias
# added here clear each other. The generator's labels give the terminal
# positions and are then erased, so only the top cell names nets.
proc device_cell {model w l fingers} {
    set name [string map {. p} "${model}_w${w}_l${l}_f${fingers}"]
    if {[info exists ::geometry($name)]} {return $name}
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${model}_defaults] [list w $w l $l nf $fingers topc 1 botc 1 \
        guard 1 viasrc 0 viadrn 0 viagate 0 gate_to_polycont 0.42 conn_gates 1]]
    sg13g2::${model}_draw $parameters
    set shape [dict create]
    if {$fingers == 1} {
        dict set shape strips [list [concat D [label_point D]] [concat S [label_point S]]]
        dict set shape gate [label_point G]
    } else {
        # Strips alternate drain and source from the left, and the
        # generator labels all but the last.
        lassign [label_point D0] x0 y0
        set step [expr {[lindex [label_point S1] 0] - $x0}]
        set strips {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend strips [list [expr {$k % 2 ? "S" : "D"}] [expr {$x0 + $k * $step}] $y0]
        }
        dict set shape strips $strips
        # the joined gates, reached at the middle finger
        lassign [label_point G] gx gy
        dict set shape gate [list [expr {$gx + ($fingers / 2) * $step}] $gy]
    }
    dict set shape B [label_point B]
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
    load tsk_drivers
    lassign $::cell_bounds($cell) x1 y1 x2
    set orientation [expr {$mirror ? "h" : ""}]
    set origin_x [expr {$mirror ? $x + $x2 : $x - $x1}]
    getcell $cell child 0 0 parent [snap $origin_x] [snap [expr {$y - $y1}]] {*}$orientation
    identify [string map {/ _} $instance]
}

# COLUMNS
# A column is as wide as its widest row. Its devices are centred in it.
foreach row $rows {
    lassign $row row_name kinds
    set height 0
    foreach column $columns {
        lassign $column instance kind
        set members {}
        if {[dict exists $kinds $kind]} {set members [dict get $kinds $kind]}
        set widths {}
        set entries {}
        foreach member $members {
            set path xbranch_a/$instance/$member
            if {![info exists mos($path)]} {error "$path is not in $netlist"}
            lassign $mos($path) model w l fingers
            set cell [device_cell $model $w $l $fingers]
            lassign [dict get $geometry($cell) bounds] bx1 by1 bx2 by2
            lappend widths [expr {$bx2 - $bx1}]
            lappend entries [list $member $cell [expr {$bx2 - $bx1}]]
            set height [expr {max($height, $by2 - $by1)}]
        }
        set total 0.0
        if {[llength $widths]} {
            set total [expr {[tcl::mathop::+ {*}$widths] + $spacing * ([llength $widths] - 1)}]
        }
        set row_members($row_name,$instance) $entries
        set row_width($row_name,$instance) $total
        if {![info exists column_width($instance)] || $column_width($instance) < $total} {
            set column_width($instance) $total
        }
    }
    set row_height($row_name) $height
}
load tsk_drivers

# Supply trunks stand left of the first column, and their images right of
# the last one.
set vss_slot 1
set vin_slot [expr {$vss_slot + $supply_slots + 1}]
set x [expr {($vin_slot + $supply_slots + 1) * $pitch}]
foreach column $columns {
    set instance [lindex $column 0]
    set column_left($instance) $x
    set x [expr {$x + $column_width($instance) + $column_gap}]
}
set axis_slots [expr {2 * int(ceil(($x - $column_gap + $axis_gap / 2.0) / $pitch))}]
set axis [expr {$axis_slots * $pitch / 2.0}]

# every device's lower left corner, its mirror flag and its terminals
set placed {}
foreach row $rows {
    set row_name [lindex $row 0]
    set devices($row_name) {}
    foreach channel [list ${row_name}_down ${row_name}_up] {set terminals($channel) {}}
    foreach column $columns {
        set instance [lindex $column 0]
        set x [expr {$column_left($instance) + ($column_width($instance) - $row_width($row_name,$instance)) / 2.0}]
        foreach entry $row_members($row_name,$instance) {
            lassign $entry member cell width
            foreach branch $branches {
                set path xbranch_$branch/$instance/$member
                lappend placed $path
                set mirror [expr {$branch eq "b"}]
                set left [expr {$mirror ? 2.0 * $axis - $x - $width : $x}]
                lappend devices($row_name) [list $path $cell $left $mirror [lindex $mos($path) 0]]
                lassign $mos($path) model w l fingers drain gate source body
                set shape $geometry($cell)
                lassign [dict get $shape bounds] bx1 by1 bx2 by2
                set flip [expr {$mirror ? -1 : 1}]
                set origin_x [expr {$mirror ? $left + $bx2 : $left - $bx1}]
                foreach strip [dict get $shape strips] {
                    lassign $strip terminal tx ty
                    set net [expr {$terminal eq "D" ? $drain : $source}]
                    lappend terminals(${row_name}_up) [list $net [expr {$origin_x + $flip * $tx}] [expr {$ty - $by2}] diffusion]
                }
                lassign [dict get $shape gate] tx ty
                set gate_x [expr {$origin_x + $flip * $tx}]
                lappend terminals(${row_name}_down) [list $gate $gate_x [expr {-$ty - $by2}] gate]
                if {$fingers == 1} {lappend gate_tops($row_name) [list $gate_x [expr {$ty - $by2}]]}
                # bulk through a via on the guard ring's outer corner
                set ring_x [expr {$origin_x - $flip * ([dict get $shape ring_x] + 0.05)}]
                lappend terminals(${row_name}_up) [list $body $ring_x [expr {[dict get $shape ring_y] - $by2}] ring]
            }
            set x [expr {$x + $width + $spacing}]
        }
    }
}
foreach path [array names mos] {
    if {[lsearch $placed $path] < 0} {error "$path is not placed"}
}

set channels {inputs}
foreach row $rows {lappend channels [lindex $row 0]_down [lindex $row 0]_up}
lappend channels pins
set terminals(inputs) {}
set terminals(pins) {}
foreach channel $channels {
    set channel_side($channel) [expr {[string match *_down $channel] ? "down" : "up"}]
}

# NETS KEPT APART
# The level shifters' nodes are held only weakly between edges. In the
# comparator two such nodes on neighbouring tracks coupled 13.7 fF and the
# falling one kicked the other below ground. No net but a supply may run on
# a track or trunk slot beside one of them.
set weak {}
foreach path [array names mos] {
    foreach net [lrange $mos($path) 4 end] {
        if {[regexp {_(shifted|shifted_bar|set_gate|reset_gate)$} $net] && [lsearch $weak $net] < 0} {
            lappend weak $net
        }
    }
}

proc clashes {net other} {
    if {$net eq $other} {return 0}
    if {[lsearch $::supplies $net] >= 0 || [lsearch $::supplies $other] >= 0} {return 0}
    return [expr {[lsearch $::weak $net] >= 0 || [lsearch $::weak $other] >= 0}]
}

# True if a net kept apart from this one runs in the place below first or
# above last in the table, within margin of low to high.
proc beside_apart {table first last net low high margin} {
    upvar #0 $table places
    foreach side [list [expr {$first - 1}] [expr {$last + 1}]] {
        if {![info exists places($side)]} {continue}
        foreach used $places($side) {
            lassign $used used_net used_low used_high
            if {[clashes $net $used_net] && $low < $used_high + $margin && $high > $used_low - $margin} {return 1}
        }
    }
    return 0
}

# TRUNKS
# A net on more than one channel gets a Metal4 trunk, as does every port.
# The supplies have wide trunks at both edges (vin and vss) and on the axis
# (vout). Any other trunk takes the free slot nearest the middle of its
# terminals, and its image in branch B the mirrored slot. Outputs run up to
# the pin channel and inputs down to the bottom edge. A slot is shared by
# trunks whose channels do not overlap.
foreach channel $channels {
    set index [lsearch $channels $channel]
    foreach terminal $terminals($channel) {
        lassign $terminal net x
        if {![info exists net_channels($net)] || [lsearch $net_channels($net) $index] < 0} {
            lappend net_channels($net) $index
        }
        lappend net_xs($net) $x
    }
}
foreach port $ports {
    if {![info exists net_channels($port)]} {error "port $port has no terminal"}
}
foreach net $outputs {lappend net_channels($net) [lsearch $channels pins]}
foreach net $inputs {lappend net_channels($net) 0}
lappend net_channels(vout) [lsearch $channels pins]

proc span_of {net} {
    return [list [tcl::mathfunc::min {*}$::net_channels($net)] [tcl::mathfunc::max {*}$::net_channels($net)]]
}

proc slot_width {net channel} {
    if {[lsearch $::wide_nets $net] >= 0 && [lsearch $::wide_channels $channel] >= 0} {return $::wide_slots}
    return 1
}

proc slot_free {slot width span net} {
    lassign $span low high
    for {set s $slot} {$s < $slot + $width} {incr s} {
        if {$s < 0} {return 0}
        if {![info exists ::slot_nets($s)]} {continue}
        foreach used $::slot_nets($s) {
            lassign $used used_net used_low used_high
            if {$low <= $used_high && $high >= $used_low} {return 0}
        }
    }

    # channel indices, so spans that share one overlap
    return [expr {![beside_apart ::slot_nets $slot [expr {$slot + $width - 1}] $net $low $high 0.5]}]
}

proc take_slot {net slot width} {
    for {set s $slot} {$s < $slot + $width} {incr s} {
        lappend ::slot_nets($s) [concat $net [span_of $net]]
    }
    set ::trunk_x($net) [expr {($slot + ($width - 1) / 2.0) * $::pitch}]
    set ::trunk_width($net) [expr {$width * $::pitch - ($::pitch - $::wire)}]
}

proc middle {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

foreach {net slot} [list vss $vss_slot vin $vin_slot] {
    take_slot $net $slot $supply_slots
    set image_slot [expr {$axis_slots - $slot - $supply_slots + 1}]
    for {set s $image_slot} {$s < $image_slot + $supply_slots} {incr s} {
        lappend slot_nets($s) [concat $net [span_of $net]]
    }
    set twin_x($net) [expr {2.0 * $axis - $trunk_x($net)}]
}
take_slot vout [expr {$axis_slots / 2 - 1}] 3
set cell_right [expr {($axis_slots - $vss_slot + 1) * $pitch}]

set trunk_nets {}
foreach net [lsort [array names net_channels]] {
    if {[lsearch $supplies $net] >= 0} {continue}
    if {[llength [lsort -unique $net_channels($net)]] > 1} {lappend trunk_nets $net}
}
foreach net $trunk_nets {
    if {[info exists trunk_x($net)]} {continue}
    set partner [partner_of $net]
    set width [slot_width $net pins]
    set xs $net_xs($net)
    foreach x $net_xs($partner) {lappend xs [expr {2.0 * $axis - $x}]}
    set wanted [expr {round([middle $xs] / $pitch - ($width - 1) / 2.0)}]
    set found 0
    for {set step 0} {$step < 2000} {incr step} {
        set slot [expr {$wanted + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set image [expr {$axis_slots - $slot - $width + 1}]
        if {$image <= $slot + $width - 1} {continue}
        if {![slot_free $slot $width [span_of $net] $net]} {continue}
        if {[slot_free $image $width [span_of $partner] $partner]} {set found 1; break}
    }
    if {!$found} {error "no trunk slot for $net"}
    take_slot $net $slot $width
    take_slot $partner $image $width
}

# TRACKS
# In each channel a net's Metal3 runs from its leftmost terminal to its
# rightmost, or to its trunk. Runs that do not meet share a track. A net and
# its image take the same track.
set gap 0.5

proc fits {track width left right net} {
    for {set t $track} {$t < $track + $width} {incr t} {
        if {![info exists ::occupant($t)]} {continue}
        foreach used $::occupant($t) {
            lassign $used used_net used_left used_right
            if {$left < $used_right + $::gap && $right > $used_left - $::gap} {return 0}
        }
    }

    return [expr {![beside_apart ::occupant $track [expr {$track + $width - 1}] $net $left $right 0.0]}]
}

# The pin channel holds each output's run from its trunk to its pin. The
# pins stand in port order at an even pitch along the top edge, each on a
# slot that no trunk reaching the pin channel uses.
set pin_pitch [expr {$cell_right / [llength $outputs]}]
set pins_span [list [lsearch $channels pins] [lsearch $channels pins]]
set pin_index 0
foreach net $outputs {
    set width [slot_width $net pins]
    set wanted [expr {round(($pin_index + 0.5) * $pin_pitch / $pitch - ($width - 1) / 2.0)}]
    set found 0
    for {set step 0} {$step < 200} {incr step} {
        set slot [expr {$wanted + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {[slot_free $slot $width $pins_span $net]} {set found 1; break}
    }
    if {!$found} {error "no pin slot for $net"}
    for {set s $slot} {$s < $slot + $width} {incr s} {lappend slot_nets($s) [concat $net $pins_span]}
    set pin_x($net) [expr {($slot + ($width - 1) / 2.0) * $pitch}]
    lappend terminals(pins) [list $net $pin_x($net) 0 pin]
    incr pin_index
}

foreach channel $channels {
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
        if {[info exists twin_x($net)]} {lappend xs $twin_x($net)}
        set half [expr {max($wire, [info exists trunk_width($net)] ? $trunk_width($net) : 0) / 2.0}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + $half, $left + 0.5)}]
        set run($net) [list $left $right]
    }
    set order [lsort -real -index 1 [lmap net $nets {list $net [lindex $run($net) 0]}]]
    set count 0
    foreach item $order {
        set net [lindex $item 0]
        if {[info exists track_of($channel,$net)]} {continue}
        set width [slot_width $net $channel]
        set partner [partner_of $net]
        if {$channel eq "pins" || [lsearch $nets $partner] < 0} {set partner ""}
        lassign $run($net) left right
        if {$partner ne ""} {
            lassign $run($partner) other_left other_right
            if {$other_left < $right + $gap && $other_right > $left - $gap} {set partner ""}
        }
        for {set track 0} {1} {incr track} {
            if {![fits $track $width $left $right $net]} {continue}
            if {$partner eq ""} {break}
            lassign $run($partner) other_left other_right
            if {[fits $track $width $other_left $other_right $partner]} {break}
        }
        foreach chosen [concat $net $partner] {
            set track_of($channel,$chosen) $track
            for {set t $track} {$t < $track + $width} {incr t} {
                lappend occupant($t) [concat $chosen $run($chosen)]
            }
        }
        set count [expr {max($count, $track + $width)}]
    }
    foreach net $nets {set run_of($channel,$net) $run($net)}
    set track_count($channel) $count
}

# STACKING
set y [expr {2.0 * $pitch}]
set channel_edge(inputs) 0
foreach row $rows {
    set row_name [lindex $row 0]
    set bottom [expr {$y + $pitch * ($track_count(${row_name}_down) + 1)}]
    set top [expr {$bottom + $row_height($row_name)}]
    set channel_edge(${row_name}_down) $bottom
    set channel_edge(${row_name}_up) $top
    set row_top($row_name) $top
    set y [expr {$top + $pitch * ($track_count(${row_name}_up) + 1)}]
}
set channel_edge(pins) $y
set cell_top [expr {$y + $pitch * ($track_count(pins) + 1)}]

proc track_y {channel net} {
    set width [slot_width $net $channel]
    set offset [expr {$::pitch * ($::track_of($channel,$net) + ($width - 1) / 2.0 + 1)}]
    if {$::channel_side($channel) eq "up"} {
        return [expr {$::channel_edge($channel) + $offset}]
    }
    return [expr {$::channel_edge($channel) - $offset}]
}

proc track_width {channel net} {
    return [expr {[slot_width $net $channel] * $::pitch - ($::pitch - $::wire)}]
}

# DEVICES
# One n-well over each PMOS row, so the wells of a row merge. The level
# shifters' vout loads and output PMOS have a row of their own, so no vin
# PMOS shares their well.
foreach row $rows {
    set row_name [lindex $row 0]
    set top $row_top($row_name)
    set pmos_left ""
    foreach device $devices($row_name) {
        lassign $device path cell left mirror model
        lassign [dict get $geometry($cell) bounds] bx1 by1 bx2 by2
        place_cell $cell $path $left [expr {$top - ($by2 - $by1)}] $mirror
        if {$model eq "sg13_lv_pmos"} {
            set right [expr {$left + $bx2 - $bx1}]
            if {$pmos_left eq "" || $left < $pmos_left} {set pmos_left $left}
            if {![info exists pmos_right] || $right > $pmos_right} {set pmos_right $right}
        }
    }
    if {$pmos_left ne ""} {
        paint_box nwell $pmos_left [expr {$top - $row_height($row_name)}] $pmos_right $top
    }
    unset -nocomplain pmos_right
    # a single finger's top gate contact only gets Metal1 enough for its area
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
foreach channel $channels {
    set top 0
    if {[regexp {^(.*)_(up|down)$} $channel -> row_name]} {set top $row_top($row_name)}
    foreach terminal $terminals($channel) {
        lassign $terminal net x y kind
        if {$kind eq "pin"} {continue}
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
        horizontal metal3 $level $left $right [track_width $channel $net]
        foreach x [concat [expr {[info exists trunk_x($net)] ? $trunk_x($net) : ""}] \
            [expr {[info exists twin_x($net)] ? $twin_x($net) : ""}]] {
            via via3 $x $level
            lappend trunk_ys($net) $level
        }
        if {$channel eq "pins"} {
            set pin_track($net) $level
            via via3 $pin_x($net) $level
        }
        if {![info exists label_at($net)]} {set label_at($net) [list [expr {$left + 0.15}] $level]}
    }
}

foreach net $inputs {lappend trunk_ys($net) [expr {$wire / 2.0}]}
lappend trunk_ys(vout) [expr {$cell_top - $wire / 2.0}]
foreach net [concat $supplies $trunk_nets] {
    set low [expr {[tcl::mathfunc::min {*}$trunk_ys($net)] - $wire / 2.0}]
    set high [expr {[tcl::mathfunc::max {*}$trunk_ys($net)] + $wire / 2.0}]
    vertical metal4 $trunk_x($net) $low $high $trunk_width($net)
    if {[info exists twin_x($net)]} {vertical metal4 $twin_x($net) $low $high $trunk_width($net)}
    set trunk_ends($net) [list $low $high]
}

# pins from the pin channel to the top edge
foreach net $outputs {
    vertical metal4 $pin_x($net) [expr {$pin_track($net) - $wire / 2.0}] $cell_top [track_width pins $net]
}

# LABELS
# Ports on Metal4 at the cell's edges. Every other routed net is named once,
# on a track, so benches can probe it in the extracted netlist.
proc port_label {name layer x y index} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name center $layer
    port make $index
}

set index 1
foreach port $ports {
    if {[lsearch $outputs $port] >= 0} {
        port_label $port metal4 $pin_x($port) [expr {$cell_top - 0.2}] $index
    } elseif {$port eq "vout"} {
        port_label $port metal4 $trunk_x($port) [expr {$cell_top - 0.2}] $index
    } elseif {[lsearch $inputs $port] >= 0} {
        port_label $port metal4 $trunk_x($port) 0.2 $index
    } else {
        port_label $port metal4 $trunk_x($port) [expr {[lindex $trunk_ends($port) 1] - 0.2}] $index
    }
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
puts "tsk_drivers: [box width] um by [box height] um"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
