set netlist ip/tsk_clockgen.sp
if {[info exists env(LAYOUT_GDS)]} {
    set gds_path $env(LAYOUT_GDS)
} else {
    set gds_path build/layout/tsk_clockgen.gds
}
set outputs {a_main_odd a_main_even a_boost_x a_boost_y b_main_odd b_main_even b_boost_x b_boost_y}
set supplies {vin vss}

set pitch 0.6      ;# track and trunk pitch
set wire 0.3       ;# track and trunk width
set stub 0.2       ;# Metal2 stub width
set spacing 0.42   ;# between device rings in a row
set gap 0.5        ;# between runs that share a track

# ROWS
# Bottom to top. Each row holds whole gates, NMOS and PMOS side by side, so a
# gate's output and inputs each meet on one track. A centred row holds the
# clock path on the axis. A side row or the delay row lists branch A's
# devices from the outside in, and branch B's devices are placed as their
# mirror image. The side rows stand beside the resistor array, and the delay
# row above it, either side of the clock capacitor. A device marked flip
# takes its gate up and its sources and drains down, so that an inverter
# after another meets it on one track.
set rows {
    {input centre {xinput/xn xinput/xp xinput_again/xp xinput_again/xn}}
    {boost_y side {xy/xn2 xy/xn1 xy/xp1 xy/xp2}}
    {boost_inverters side {xeven_late_bar/xn xeven_late_bar/xp xx/xp xx/xn}}
    {boost_x side {xx_nand/xn2 xx_nand/xn1 xx_nand/xp1 xx_nand/xp2}}
    {main_even side {xeven/xn2 xeven/xn1 xeven/xp1 xeven/xp2}}
    {main_odd side {xodd/xn2 xodd/xn1 xodd/xp1 xodd/xp2}}
    {delay delay {xeven_delay/xsecond/xn/flip xeven_delay/xsecond/xp/flip xeven_delay/xfirst/xp xeven_delay/xfirst/xn
                  xodd_delay/xsecond/xn/flip xodd_delay/xsecond/xp/flip xodd_delay/xfirst/xp xodd_delay/xfirst/xn}}
    {clock centre {xclock_delay/xfirst/xn xclock_delay/xfirst/xp xclock_delay/xsecond/xp/flip xclock_delay/xsecond/xn/flip
                   xclock_late/xn xclock_late/xp}}
}
set branches {xbranch_a xbranch_b}

# The delay resistors stand in one array on the axis, left to right, with a
# dummy at each end. Each resistor is folded: its two halves stand side by
# side, joined at the bottom, with both ends at the top. Each branch's
# capacitors stand in a column beside the array's top, top to bottom.
set strips {dummy
    xbranch_a/xeven_delay/xresistor2 xbranch_a/xeven_delay/xresistor1
    xbranch_a/xodd_delay/xresistor2 xbranch_a/xodd_delay/xresistor1
    xclock_delay/xresistor1 xclock_delay/xresistor2
    xbranch_b/xodd_delay/xresistor1 xbranch_b/xodd_delay/xresistor2
    xbranch_b/xeven_delay/xresistor1 xbranch_b/xeven_delay/xresistor2 dummy}
set column {xodd_delay/xcapacitor xeven_delay/xcapacitor}
set cap_pitch 9.5

# The slow nodes get no neighbour on a track, and the complementary clocks
# do not run beside each other. No two trunks of signals take neighbouring
# slots, because long trunks side by side coupled the phases to each other.
# Each late clock feeds a NOR gate in both branches, so it gets a trunk on
# each side and crosses the axis only in the clock row.
set alone {xbranch_a_xodd_delay_slow xbranch_a_xeven_delay_slow xbranch_b_xodd_delay_slow
    xbranch_b_xeven_delay_slow xclock_delay_slow}
set apart {{late_a late_b} {clock_a clock_b}}
set split {late_a}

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

proc via {layer x y {size 0.3}} {
    set half [expr {$size / 2.0}]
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

proc label_point {text} {
    box values -1000 -1000 -1000 -1000
    findlabel $text
    set point [lrange [box values] 0 1]
    if {[lindex $point 0] == -1000} {error "no label $text in [cellname list self]"}
    return $point
}

proc label_net {name layer x y} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name center $layer
}

# Via1 with the Metal1 that each kind of terminal needs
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
    if {![regexp {^([0-9.eE+-]+)([fpnu]?)$} $value -> number unit]} {error "bad size $value"}
    if {$unit eq ""} {return [expr {$number * 1e6}]}
    return [expr {$number * [dict get $scale $unit]}]
}

proc flipped {member} {
    if {[string match */flip $member]} {return [list [string range $member 0 end-5] 1]}
    return [list $member 0]
}

proc members {name} {
    return [lmap item $::rows {expr {[lindex $item 1] eq $name ? [lindex $item 0] : [continue]}}]
}

# NETLIST
# The schematic's hierarchy is flattened here. A device keeps its path,
# xbranch_a/xodd/xp1, and an inner net takes the flat name that the
# extracted netlist gives it, xbranch_a_xodd_middle.
set handle [open $netlist]
set text [string map {"\n+" " "} [read $handle]]
close $handle
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
    switch -glob -- [lindex $words 0] {
        .subckt {
            set cell [lindex $words 1]
            set cell_ports($cell) [lrange $words 2 end]
            set cell_body($cell) {}
        }
        x* {lappend cell_body($cell) $words}
    }
}

proc expand {cell path nets} {
    foreach words $::cell_body($cell) {
        set name [lindex $words 0]
        set positional [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set target [lindex $positional end]
        set actual {}
        foreach net [lrange $positional 0 end-1] {
            if {[dict exists $nets $net]} {
                lappend actual [dict get $nets $net]
            } elseif {$path eq ""} {
                lappend actual $net
            } else {
                lappend actual "[string map {/ _} $path]_$net"
            }
        }
        set flat [expr {$path eq "" ? $name : "$path/$name"}]
        if {[info exists ::cell_ports($target)]} {
            set inner [dict create]
            foreach port $::cell_ports($target) net $actual {dict set inner $port $net}
            expand $target $flat $inner
            continue
        }
        if {![regexp {^(sg13_lv_[np]mos|rhigh|cap_cmim)$} $target]} {error "$flat: unknown model $target"}
        regexp {w=(\S+)} $words -> w
        regexp {l=(\S+)} $words -> l
        set ::device($flat) [list $target [to_um $w] [to_um $l] $actual]
    }
}
set top_nets [dict create]
foreach port $cell_ports(tsk_clockgen) {dict set top_nets $port $port}
expand tsk_clockgen "" $top_nets

# Each net of branch A has its twin in branch B
foreach name [array names device xbranch_a/*] {
    set other [string map {xbranch_a/ xbranch_b/} $name]
    foreach net [lindex $device($name) 3] twin [lindex $device($other) 3] {
        set twin_of($net) $twin
        set twin_of($twin) $net
    }
}
foreach net [array names twin_of] {
    if {$twin_of($twin_of($net)) ne $net} {error "$net and $twin_of($net) are not twins"}
}
foreach pair $apart {
    lassign $pair first second
    set apart_from($first) $second
    set apart_from($second) $first
}

# True if these two nets may not run side by side
proc clash {net other} {
    if {$net eq $other} {return 0}
    if {[lsearch -exact $::alone $net] >= 0 || [lsearch -exact $::alone $other] >= 0} {return 1}
    return [expr {[info exists ::apart_from($net)] && $::apart_from($net) eq $other}]
}

# DEVICE CELLS
# One cell for each model and size, drawn by the kit's generator with gate
# contacts at both ends and no vias of its own, as in the comparator. The
# generator's labels give the terminal positions and are then erased, so only
# the top cell names nets.
proc device_cell {model w l} {
    set name [string map {. p} "${model}_w${w}_l${l}"]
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
    load tsk_clockgen
    lassign $::cell_bounds($cell) x1 y1
    set orientation [expr {$mirror ? "h" : ""}]
    getcell $cell child 0 0 parent [snap [expr {$x - $x1}]] [snap [expr {$y - $y1}]] {*}$orientation
    identify [string map {/ _} $instance]
}

proc cell_width {cell} {
    lassign $::cell_bounds($cell) x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# The kit's wider resistor spacing keeps the finishing script's EXTBlock
# strips of neighbouring resistors apart.
set lengths {}
foreach name $strips {
    if {$name eq "dummy"} {continue}
    if {![info exists device($name)]} {error "$name is not in $netlist"}
    lappend lengths [lindex $device($name) 2]
}
if {[llength [lsort -unique -real $lengths]] != 1} {error "the delay resistors' halves differ in length"}
load resistor_array
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] \
    [list w 0.5 l [lindex $lengths 0] nx [llength $strips] bar 0 res_spacing 0.68]]
set strip_top {}
set strip_bottom {}
for {set i 0} {$i < [llength $strips]} {incr i} {
    lappend strip_top [label_point R1_$i]
    lappend strip_bottom [label_point R2_$i]
}
set resistor_body [label_point B]
select top cell
set cell_bounds(resistor_array) [box values]
erase labels
lassign $cell_bounds(resistor_array) array_x1 array_y1 array_x2 array_y2
set array_height [expr {$array_y2 - $array_y1}]

# Each half's end at the top, and the fold's net at the bottom
foreach name $strips {
    if {$name eq "dummy"} {
        lappend strip_nets {vss vss}
        continue
    }
    set nets [lrange [lindex $device($name) 3] 0 1]
    set fold [lsearch -inline -glob $nets *_midpoint]
    if {$fold eq ""} {error "$name has no midpoint"}
    lappend strip_nets [list [lsearch -inline -not -exact $nets $fold] $fold]
}

set capacitor_size {}
foreach name [array names device] {
    if {[lindex $device($name) 0] eq "cap_cmim"} {lappend capacitor_size [lrange $device($name) 1 2]}
}
if {[llength [lsort -unique $capacitor_size]] != 1} {error "the delay capacitors differ in size"}
lassign [lindex $capacitor_size 0] cap_w cap_l
load delay_capacitor
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cap_w l $cap_l]]
select top cell
set cell_bounds(delay_capacitor) [box values]
erase labels
set cap_half [expr {[cell_width delay_capacitor] / 2.0}]
set plate_half [expr {$cap_w / 2.0}]

# MIDDLE
# From the axis out: the resistor array, the slots of the slow nodes' trunks
# with a free slot each side, the capacitor column and its vss spine. The
# lower capacitor's trunk is the longer, so it takes the inner slot and the
# upper capacitor's pad does not cross it. The delay row keeps clear of the
# array, whose heads rise into its lower channel.
set array_slots [expr {int(ceil(($array_x2 + $wire / 2.0) / $pitch))}]
set slow_slots [list [expr {$array_slots + 4}] [expr {$array_slots + 2}]]
set quiet_slots [list [expr {$array_slots + 1}] [expr {$array_slots + 3}] [expr {$array_slots + 5}]]
set cap_inner [expr {([lindex $slow_slots 0] + 1) * $pitch + 0.6}]
set cap_centre_x [expr {$cap_inner + $cap_half}]
set spine_slot [expr {int(ceil(($cap_inner + 2.0 * $cap_half + 0.3) / $pitch))}]
set spine_x [expr {$spine_slot * $pitch}]
set inner(side) [expr {$spine_x + 1.2}]
set inner(delay) [expr {max($cap_half, $array_x2) + 1.0}]
set clock_spine_slot [expr {int(ceil(($cap_half + 0.3) / $pitch))}]

# TERMINALS
# A device's sources, drains and ring rise to its row's upper channel and
# its gate falls to the lower one, or the other way round when it is flipped.
# Each entry is a net, x, y from its base, the kind of pad and the base, a
# row's top or the resistor array's bottom.
proc add_terminals {row instance cell left mirror flipped} {
    lassign $::device($instance) model w l nets
    lassign $nets drain gate source body
    set shape $::geometry($cell)
    lassign [dict get $shape bounds] bx1 by1 bx2 by2
    set origin_x [expr {$left - $bx1}]
    set flip [expr {$mirror ? -1 : 1}]
    set gate_side [expr {$flipped ? "up" : "down"}]
    set other_side [expr {$flipped ? "down" : "up"}]
    set sign [expr {$flipped ? 1 : -1}]
    foreach terminal {D S G} net [list $drain $source $gate] {
        lassign [dict get $shape $terminal] tx ty
        set x [expr {$origin_x + $flip * $tx}]
        if {$terminal eq "G"} {
            lappend ::terminals(${row}_$gate_side) [list $net $x [expr {$sign * $ty - $by2}] gate $row]
            lappend ::gate_tops($row) [list $x [expr {-$sign * $ty - $by2}]]
        } else {
            lappend ::terminals(${row}_$other_side) [list $net $x [expr {$ty - $by2}] diffusion $row]
        }
    }
    set ring_x [expr {$origin_x - $flip * ([dict get $shape ring_x] + 0.05)}]
    set ring_y [expr {-$sign * [dict get $shape ring_y] - $by2}]
    lappend ::terminals(${row}_$other_side) [list $body $ring_x $ring_y ring $row]
}

set channels {}
foreach row $rows {
    set row_name [lindex $row 0]
    lappend channels ${row_name}_down ${row_name}_up
    set terminals(${row_name}_down) {}
    set terminals(${row_name}_up) {}
}
lappend channels pins
set terminals(pins) {}

set placed {}
set half_width 0
foreach row $rows {
    lassign $row row_name kind names
    set devices($row_name) {}
    set height 0
    if {$kind eq "centre"} {
        set widths {}
        foreach member $names {
            lassign $device([lindex [flipped $member] 0]) model w l
            lappend widths [cell_width [device_cell $model $w $l]]
        }
        set x [expr {-([tcl::mathop::+ {*}$widths] + $spacing * ([llength $widths] - 1)) / 2.0}]
        foreach member $names width $widths {
            lassign [flipped $member] instance flipped
            lassign $device($instance) model w l
            set cell [device_cell $model $w $l]
            lassign $cell_bounds($cell) bx1 by1 bx2 by2
            set height [expr {max($height, $by2 - $by1)}]
            lappend devices($row_name) [list $instance $cell $x 0 $model]
            add_terminals $row_name $instance $cell $x 0 $flipped
            lappend placed $instance
            set x [expr {$x + $width + $spacing}]
        }
    } else {
        set x [expr {-$inner($kind)}]
        foreach name [lreverse $names] {
            lassign [flipped $name] member flipped
            set instance xbranch_a/$member
            if {![info exists device($instance)]} {error "$instance is not in $netlist"}
            lassign $device($instance) model w l
            set cell [device_cell $model $w $l]
            lassign $cell_bounds($cell) bx1 by1 bx2 by2
            set width [expr {$bx2 - $bx1}]
            set height [expr {max($height, $by2 - $by1)}]
            set x [expr {$x - $width}]
            foreach branch $branches left [list $x [expr {-$x - $width}]] mirror {0 1} {
                lappend devices($row_name) [list $branch/$member $cell $left $mirror $model]
                add_terminals $row_name $branch/$member $cell $left $mirror $flipped
                lappend placed $branch/$member
            }
            set x [expr {$x - $spacing}]
        }
    }
    set half_width [expr {max($half_width, abs($x))}]
    set row_height($row_name) $height
    set row_kind($row_name) $kind
}

# resistor ends up to the delay row's lower channel, with the array's ring
set below_array [lindex $rows 0 0]
set top_channel [members delay]_down
set array_dx [expr {-($array_x1 + $array_x2) / 2.0}]
foreach name $strips point $strip_top nets $strip_nets {
    lassign $point x y
    lappend terminals($top_channel) [list [lindex $nets 0] [expr {$x + $array_dx}] [expr {$y - $array_y1}] contact resistor]
    if {$name ne "dummy"} {lappend placed $name}
}
set ring_y [expr {-[lindex $resistor_body 1] - $array_y1}]
set ring_inset [expr {$array_y2 + [lindex $resistor_body 1]}]
foreach side {-1 1} {
    lappend terminals($top_channel) [list vss [expr {$side * ($array_x2 - $ring_inset - 0.05)}] $ring_y ring resistor]
}

foreach name [array names device] {
    if {[lsearch -exact $placed $name] < 0 && [lindex $device($name) 0] ne "cap_cmim"} {
        error "$name is not placed"
    }
}

# TRUNKS
# A net on more than one channel, and every port, gets a Metal4 trunk, and a
# net of a branch and its twin take mirrored slots. vin and vss run on
# trunks at both edges. The slow nodes and the capacitors' spines have fixed
# trunks, and no other trunk runs over the resistor array or under the clock
# capacitor. Each entry of a slot is a span of channels and its net.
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
foreach port $cell_ports(tsk_clockgen) {
    if {![info exists net_channels($port)]} {error "port $port has no terminal"}
}
foreach net $outputs {lappend net_channels($net) [lsearch $channels pins]}

proc span_of {net} {
    return [list [tcl::mathfunc::min {*}$::net_channels($net)] [tcl::mathfunc::max {*}$::net_channels($net)]]
}

proc slot_free {slot span net} {
    lassign $span low high
    foreach place [list $slot [expr {$slot - 1}] [expr {$slot + 1}]] {
        if {![info exists ::slots($place)]} {continue}
        foreach used $::slots($place) {
            lassign $used used_low used_high used_net
            if {$low > $used_high || $high < $used_low} {continue}
            if {$place == $slot || [clash $net $used_net]} {return 0}
            if {[lsearch $::supplies $net] < 0 && [lsearch [concat $::supplies {{}}] $used_net] < 0} {return 0}
        }
    }
    return 1
}

proc middle {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

proc reserve {slot low high {net ""}} {
    lappend ::slots($slot) [list $low $high $net]
}

proc index_of {channel} {
    return [lsearch $::channels $channel]
}

set last [llength $channels]
for {set slot -$array_slots} {$slot <= $array_slots} {incr slot} {
    reserve $slot [expr {[index_of ${below_array}_up] + 1}] [expr {[index_of $top_channel] - 1}]
}
set cap_slots [expr {int(ceil($cap_half / $pitch))}]
for {set slot -$cap_slots} {$slot <= $cap_slots} {incr slot} {
    reserve $slot [index_of $top_channel] [index_of [members delay]_up]
}

# A spine joins vss in one channel only.
proc fix_trunk {net slot {channel ""}} {
    reserve $slot 0 $::last $net
    lappend ::trunks($net) $slot
    if {$channel ne ""} {set ::spine_channel($slot) $channel}
}

foreach branch $branches side {-1 1} {
    foreach capacitor $column slot $slow_slots {
        fix_trunk [lindex $device($branch/$capacitor) 3 0] [expr {$side * $slot}]
    }
    foreach slot $quiet_slots {reserve [expr {$side * $slot}] 0 $last}
    fix_trunk vss [expr {$side * $spine_slot}] $top_channel
    fix_trunk vss [expr {$side * $clock_spine_slot}] [members delay]_up
}
set clock_slow [lindex $device(xclock_delay/xcapacitor) 3 0]
fix_trunk $clock_slow 0

# The free slot nearest the middle of xs, on one side of the axis if sign is
# given, for the net and, mirrored, for its twin
proc allocate {net partner xs {sign 0}} {
    if {![llength $xs]} {error "$net has no terminal to place a trunk by"}
    set wanted [expr {round([middle $xs] / $::pitch)}]
    set found 0
    for {set step 0} {$step < 400 && !$found} {incr step} {
        set slot [expr {$wanted + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$sign * $slot < 0 || ($sign != 0 && $slot == 0)} {continue}
        if {![slot_free $slot [span_of $net] $net]} {continue}
        set found [expr {$partner eq "" || ($slot != 0 && [slot_free [expr {-$slot}] [span_of $partner] $partner])}]
    }
    if {!$found} {error "no free trunk slot for $net"}
    reserve $slot {*}[span_of $net] $net
    lappend ::trunks($net) $slot
    if {$partner ne ""} {
        reserve [expr {-$slot}] {*}[span_of $partner] $partner
        lappend ::trunks($partner) [expr {-$slot}]
    }
}

foreach net $split {
    set twin $twin_of($net)
    foreach sign {-1 1} {
        set xs [lmap x $net_xs($net) {expr {$x * $sign > 0 ? $x : [continue]}}]
        foreach x $net_xs($twin) {
            if {$x * $sign < 0} {lappend xs [expr {-$x}]}
        }
        allocate $net $twin $xs $sign
    }
}
foreach net [lsort [array names net_channels]] {
    if {[info exists trunks($net)] || [lsearch $supplies $net] >= 0} {continue}
    if {[llength $net_channels($net)] < 2 && [lsearch $cell_ports(tsk_clockgen) $net] < 0} {continue}
    set partner [expr {[info exists twin_of($net)] ? $twin_of($net) : ""}]
    set xs $net_xs($net)
    if {$partner ne ""} {
        foreach x $net_xs($partner) {lappend xs [expr {-$x}]}
    }
    allocate $net $partner $xs
}

# supply trunks outside every other one
set edge_slot [expr {int(ceil($half_width / $pitch)) + 1}]
foreach slot [array names slots] {
    if {abs($slot) >= $edge_slot} {set edge_slot [expr {abs($slot) + 1}]}
}
foreach net $supplies {
    if {![info exists trunks($net)]} {set trunks($net) {}}
    set trunks($net) [concat [list [expr {-$edge_slot}] $edge_slot] $trunks($net)]
    incr edge_slot
}

# TRACKS
# In each channel a net's Metal3 runs from its leftmost terminal to its
# rightmost, or to its trunks. Beside the axis, a net with terminals on one
# side only runs to its trunks on that side. Runs that do not meet share a
# track, and in the mirrored rows a net's run and its twin's are mirror
# images on one track.
proc fits {track left right net} {
    foreach place [list $track [expr {$track - 1}] [expr {$track + 1}]] {
        if {![info exists ::occupied($place)]} {continue}
        foreach used $::occupied($place) {
            lassign $used used_left used_right used_net
            if {$left >= $used_right + $::gap || $right <= $used_left - $::gap} {continue}
            if {$place == $track || [clash $net $used_net]} {return 0}
        }
    }
    return 1
}

foreach channel $channels {
    if {$channel eq "pins"} {continue}
    array unset occupied
    set nets {}
    foreach terminal $terminals($channel) {
        set net [lindex $terminal 0]
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    set mirrored [expr {$row_kind([regsub {_(up|down)$} $channel ""]) ne "centre"}]
    foreach net $nets {
        set xs {}
        foreach terminal $terminals($channel) {
            if {[lindex $terminal 0] eq $net} {lappend xs [lindex $terminal 1]}
        }
        set used {}
        if {[info exists trunks($net)]} {
            foreach slot $trunks($net) {
                if {[info exists spine_channel($slot)] && $spine_channel($slot) ne $channel} {continue}
                lappend used $slot
            }
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {$mirrored && ($high < 0 || $low > 0)} {
            set sign [expr {$high < 0 ? -1 : 1}]
            set near [lmap slot $used {expr {$slot * $sign > 0 ? $slot : [continue]}}]
            if {[llength $near]} {set used $near}
        }
        set ends [concat $xs [lmap slot $used {expr {$slot * $pitch}}]]
        set left [expr {[tcl::mathfunc::min {*}$ends] - $wire / 2.0}]
        set right [expr {max([tcl::mathfunc::max {*}$ends] + $wire / 2.0, $left + 0.5)}]
        set run($net) [list $left $right]
        set run_trunks($channel,$net) $used
    }
    set order [lsort -real -index 1 [lmap net $nets {list $net [lindex $run($net) 0]}]]
    set count 0
    foreach item $order {
        set net [lindex $item 0]
        if {[info exists track_of($channel,$net)]} {continue}
        set partner ""
        if {$mirrored && [info exists twin_of($net)] && [lsearch $nets $twin_of($net)] >= 0} {
            set partner $twin_of($net)
            lassign $run($net) left right
            lassign $run($partner) other_left other_right
            if {$other_left < $right + $gap && $other_right > $left - $gap} {set partner ""}
        }
        for {set track 0} {1} {incr track} {
            if {![fits $track {*}$run($net) $net]} {continue}
            if {$partner eq "" || [fits $track {*}$run($partner) $partner]} {break}
        }
        foreach chosen [concat $net $partner] {
            set track_of($channel,$chosen) $track
            lappend occupied($track) [concat $run($chosen) $chosen]
            set run_of($channel,$chosen) $run($chosen)
        }
        set count [expr {max($count, $track + 1)}]
    }
    set track_count($channel) $count
}
set track_count(pins) [llength $outputs]

# STACKING
# The resistor array stands between the input row's upper channel and the
# delay row's lower channel. Where the side rows are shorter, the room is
# left below them, so that the nets between the rows stay short.
proc stack {extra} {
    set y 0.0
    foreach row $::rows {
        set row_name [lindex $row 0]
        set bottom [expr {$y + $::pitch * ($::track_count(${row_name}_down) + 1)}]
        set top [expr {$bottom + $::row_height($row_name)}]
        set ::channel_edge(${row_name}_down) $bottom
        set ::channel_edge(${row_name}_up) $top
        set ::row_top($row_name) $top
        set ::row_bottom($row_name) $bottom
        set y [expr {$top + $::pitch * ($::track_count(${row_name}_up) + 1)}]
        if {$row_name eq $::below_array} {set y [expr {$y + $extra}]}
    }
    set ::channel_edge(pins) $y
    return $y
}

proc array_room {} {
    set floor [expr {$::channel_edge(${::below_array}_up) + $::pitch * ($::track_count(${::below_array}_up) + 1)}]
    set ceiling [expr {$::channel_edge($::top_channel) - $::pitch * ($::track_count($::top_channel) + 1)}]
    return [list $floor [expr {$ceiling - $floor}]]
}
stack 0
set shortfall [expr {$array_height + 0.4 - [lindex [array_room] 1]}]
set pins_y [stack [expr {max($shortfall, 0)}]]
lassign [array_room] floor room
set base(resistor) [expr {$floor + $room - 0.2 - $array_height}]
foreach row $rows {set base([lindex $row 0]) $row_top([lindex $row 0])}

proc track_y {channel net} {
    set offset [expr {$::pitch * ($::track_of($channel,$net) + 1)}]
    if {[string match *_down $channel]} {
        return [expr {$::channel_edge($channel) - $offset}]
    }
    return [expr {$::channel_edge($channel) + $offset}]
}

# DEVICES
# One n-well over each run of neighbouring PMOS, so their wells merge
load tsk_clockgen
foreach row $rows {
    lassign $row row_name kind
    set top $row_top($row_name)
    set wells {}
    set after_pmos 0
    foreach entry [lsort -real -index 2 $devices($row_name)] {
        lassign $entry instance cell left mirror model
        lassign $cell_bounds($cell) bx1 by1 bx2 by2
        place_cell $cell $instance $left [expr {$top - ($by2 - $by1)}] $mirror
        if {$model ne "sg13_lv_pmos"} {
            set after_pmos 0
            continue
        }
        set right [expr {$left + $bx2 - $bx1}]
        set bottom [expr {$top - ($by2 - $by1)}]
        if {$after_pmos && $left - [lindex $wells end 2] < $spacing + 0.01} {
            lassign [lindex $wells end] x1 y1 x2 y2
            lset wells end [list $x1 [expr {min($y1, $bottom)}] $right $y2]
        } else {
            lappend wells [list $left $bottom $right $top]
        }
        set after_pmos 1
    }
    foreach well $wells {paint_box nwell {*}$well}
    # the top gate contact only gets Metal1 enough for its area
    if {[info exists gate_tops($row_name)]} {
        foreach point $gate_tops($row_name) {
            lassign $point x dy
            paint_box metal1 [expr {$x - 0.25}] [expr {$top + $dy - 0.105}] [expr {$x + 0.25}] [expr {$top + $dy + 0.105}]
        }
    }
}
place_cell resistor_array xresistors $array_x1 $base(resistor)
set array_top [expr {$base(resistor) + $array_height}]

# Folds on Metal2 between the halves' lower heads. A dummy's lower head
# drops to the array's ring.
set ring_bottom [expr {$base(resistor) + [lindex $resistor_body 1] - $array_y1}]
for {set i 0} {$i < [llength $strips]} {incr i} {
    lassign [lindex $strip_bottom $i] x y
    set x [expr {$x + $array_dx}]
    set y [expr {$y - $array_y1 + $base(resistor)}]
    set fold [lindex $strip_nets $i 1]
    if {$fold eq "vss"} {
        contact_pad ring $x $ring_bottom
        vertical metal2 $x [expr {$ring_bottom - 0.145}] $y $stub
    } elseif {$i + 1 < [llength $strips] && [lindex $strip_nets [expr {$i + 1}] 1] eq $fold} {
        lassign [lindex $strip_bottom [expr {$i + 1}]] next
        horizontal metal2 $y $x [expr {$next + $array_dx}] $wire
        set label_at($fold) [list [expr {$x + 0.3}] $y metal2]
    }
}

# CAPACITORS
# Each top plate leaves on TopMetal1 to a pad, drops through TopVia1 to
# Metal5 and through Via4 to its trunk. The bottom plates of a column meet on
# a Metal5 spine, which drops to vss at its top.
proc capacitor_at {instance x y} {
    place_cell delay_capacitor $instance [expr {$x - $::cap_half}] [expr {$y - $::cap_half}]
}

proc pad_link {net slot y rise} {
    set x [expr {$slot * $::pitch}]
    paint_box metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    via via5 $x $y 0.9
    vertical metal5 $x $y [expr {$y + $rise}] 0.5
    via via4 $x [expr {$y + $rise}]
    lappend ::trunk_ys($net,$slot) [expr {$y + $rise}]
}

foreach branch $branches side {-1 1} {
    set centre_x [expr {$side * $cap_centre_x}]
    set plate_inner [expr {$centre_x - $side * ($plate_half - 0.5)}]
    set column_top [expr {$array_top - 0.2}]
    for {set k 0} {$k < [llength $column]} {incr k} {
        set name $branch/[lindex $column $k]
        set y [expr {$column_top - $cap_half - $k * $cap_pitch}]
        capacitor_at [string map {/ _} $name] $centre_x $y
        set slot [expr {$side * [lindex $slow_slots $k]}]
        horizontal metal6 $y $plate_inner [expr {$slot * $pitch}] 1.64
        pad_link [lindex $device($name) 3 0] $slot $y 1.2
    }
    set column_bottom [expr {$column_top - ([llength $column] - 1) * $cap_pitch - 2.0 * $cap_half}]
    paint_box metal5 [expr {$centre_x + $side * ($cap_half - 0.5)}] $column_bottom [expr {$side * ($spine_x + 0.5)}] $column_top
    via via4 [expr {$side * $spine_x}] [expr {$column_top - 0.5}]
    lappend trunk_ys(vss,[expr {$side * $spine_slot}]) [expr {$column_top - 0.5}]
}

# clock capacitor on the axis in the delay row, its pad above it and a vss
# spine each side
set delay_row [members delay]
set clock_cap_y [expr {$row_top($delay_row) - $row_height($delay_row) / 2.0}]
capacitor_at xclock_capacitor 0 $clock_cap_y
set clock_pad_y [expr {$clock_cap_y + $cap_half + 1.42}]
vertical metal6 0 [expr {$clock_cap_y + $plate_half - 0.5}] $clock_pad_y 1.64
pad_link $clock_slow 0 $clock_pad_y 1.2
foreach side {-1 1} {
    set x [expr {$side * $clock_spine_slot * $pitch}]
    paint_box metal5 [expr {$side * ($cap_half - 0.5)}] [expr {$clock_cap_y - $cap_half}] [expr {$x + $side * 0.5}] [expr {$clock_cap_y + $cap_half}]
    via via4 $x $clock_cap_y
    lappend trunk_ys(vss,[expr {$side * $clock_spine_slot}]) $clock_cap_y
}

# ROUTES
# Sources, drains, rings and resistor heads rise or fall on Metal2 to their
# tracks.
foreach channel $channels {
    if {$channel eq "pins"} {continue}
    foreach terminal $terminals($channel) {
        lassign $terminal net x y kind row
        set y [expr {$y + $base($row)}]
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
        foreach slot $run_trunks($name) {
            via via3 [expr {$slot * $pitch}] $level
            lappend trunk_ys($net,$slot) $level
        }
        if {![info exists label_at($net)]} {set label_at($net) [list [expr {$left + 0.15}] $level metal3]}
    }
}

# OUTPUT PINS
# The phases leave on the top edge in the drivers' order. Each output's trunk
# rises to a track of its own, which runs to the pin's column.
set top_edge [expr {$pins_y + $pitch * ([llength $outputs] + 2)}]
set pin_pitch [expr {2.0 * ($half_width - 2.0) / ([llength $outputs] - 1)}]
set taken [lmap net $outputs {set trunks($net)}]
set index 0
foreach net $outputs {
    set slot [expr {round((-$half_width + 2.0 + $index * $pin_pitch) / $pitch)}]
    while {[lsearch $taken $slot] >= 0} {incr slot}
    set pin_x [expr {$slot * $pitch}]
    set trunk_x [expr {$trunks($net) * $pitch}]
    set level [expr {$pins_y + $pitch * ($index + 1)}]
    horizontal metal3 $level $trunk_x $pin_x $wire
    via via3 $trunk_x $level
    lappend trunk_ys($net,$trunks($net)) $level
    via via3 $pin_x $level
    vertical metal4 $pin_x [expr {$level - $wire / 2.0}] $top_edge $wire
    label_net $net metal4 $pin_x [expr {$top_edge - 0.15}]
    port make [expr {$index + 4}]
    incr index
}

# Trunks, with pclk carried down to the bottom edge
set bottom_edge [expr {-$pitch}]
set pclk_x [expr {$trunks(pclk) * $pitch}]
lappend trunk_ys(pclk,$trunks(pclk)) [expr {$bottom_edge + $wire / 2.0}]
foreach key [array names trunk_ys] {
    lassign [split $key ,] net slot
    set low [tcl::mathfunc::min {*}$trunk_ys($key)]
    set high [tcl::mathfunc::max {*}$trunk_ys($key)]
    vertical metal4 [expr {$slot * $pitch}] [expr {$low - $wire / 2.0}] [expr {$high + $wire / 2.0}] $wire
    set trunk_top($key) $high
}

# LABELS
# Ports on metal at the edges. Every other routed net is named once, on a
# track or a fold, so benches can probe it in the extracted netlist.
label_net pclk metal4 $pclk_x [expr {$bottom_edge + 0.15}]
port make 3
set index 1
foreach net $supplies {
    set slot [lindex $trunks($net) 0]
    label_net $net metal4 [expr {$slot * $pitch}] $trunk_top($net,$slot)
    port make $index
    incr index
}
foreach net [lsort [array names label_at]] {
    if {[lsearch $cell_ports(tsk_clockgen) $net] >= 0} {continue}
    lassign $label_at($net) x y layer
    label_net $net $layer $x $y
}

# OUTPUT
select top cell
puts "tsk_clockgen: [box width] um by [box height] um"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
