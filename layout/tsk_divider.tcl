if {[info exists env(LAYOUT_GDS)]} {
    set gds_path $env(LAYOUT_GDS)
} else {
    set gds_path build/layout/tsk_divider.gds
}

set netlist ip/tsk_divider.sp

set pitch 2.0            ;# unit pitch in both rows
set stub 0.3             ;# Metal1 stub width
set track 0.4            ;# Metal2 track width
set via 0.3              ;# Via1 pad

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

proc via1_at {x y} {
    set half [expr {$::via / 2.0}]
    box values [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um \
        [snap [expr {$x + $half}]]um [snap [expr {$y + $half}]]um
    sg13g2::via1_draw
}

# Vias from Metal2 up to the top metal, one square pad each
proc stack_at {x y top} {
    set half 0.5
    set vias {via2 via3 via4 via5}
    set metals {m2 m3 m4 m5 m6}
    for {set level 0} {$level < $top - 2} {incr level} {
        paint_box [lindex $vias $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level 0} {$level <= $top - 2} {incr level} {
        set grow [expr {[lindex $metals $level] eq "m6" ? 0.82 : 0.6}]
        paint_box [lindex $metals $level] [expr {$x - $grow}] [expr {$y - $grow}] \
            [expr {$x + $grow}] [expr {$y + $grow}]
    }
}

# A head's Metal1 stub from its pad to a track, with its Via1
proc stub_to {x pad track_y} {
    set half [expr {$::stub / 2.0}]
    set end [expr {$track_y > $pad ? $track_y + $half : $track_y - $half}]
    paint_box m1 [expr {$x - $half}] $pad [expr {$x + $half}] $end
    via1_at $x $track_y
}

proc track {y x1 x2} {
    set half [expr {$::track / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    paint_box m2 [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

proc to_um {value} {
    set scale [dict create f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3]
    if {![regexp {^([0-9.eE+-]+)([fpnum]?)$} $value -> number unit]} {error "bad size $value"}
    if {$unit eq ""} {return [expr {$number * 1e6}]}
    return [expr {$number * [dict get $scale $unit]}]
}

# NETLIST
# Every device takes its size from the schematic, so a changed size reaches
# the layout at the next build.
set sizes [dict create]
set handle [open $netlist]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^(x\S+)\s.*\s(rhigh|cap_cmim)\s+w=(\S+)\s+l=(\S+)} $line -> name model w l]} {
        dict set sizes $name [list [to_um $w] [to_um $l]]
    }
}
close $handle

proc length_of {name} {
    if {![dict exists $::sizes $name]} {error "no $name in $::netlist"}
    return [lindex [dict get $::sizes $name] 1]
}

# DEVICES
# One cell for each resistor length and one for each capacitor
set resistor [dict merge [sg13g2::rhigh_defaults] {w 0.5 guard 0 bar 0 vias 0 doports 0}]
set lengths {}
dict for {name size} $sizes {
    if {![string match xcap* $name]} {lappend lengths [lindex $size 1]}
}
foreach length [lsort -unique -real $lengths] {
    load [format "tsk_divider_rhigh_%.0f" [expr {$length * 1000}]]
    sg13g2::rhigh_draw [dict merge $resistor [list l $length]]
}

proc unit_cell {name} {
    return [format "tsk_divider_rhigh_%.0f" [expr {[length_of $name] * 1000}]]
}

# A unit's head pads sit this far from its centre
proc pad_of {name} {
    return [expr {[length_of $name] / 2.0 + 0.28}]
}

set capacitor [dict merge [sg13g2::cap_cmim_defaults] {doports 0}]
set upper_side [length_of xcap_upper]
set lower_side [length_of xcap_lower]
load tsk_divider_cap_upper
sg13g2::cap_cmim_draw [dict merge $capacitor [list w $upper_side l $upper_side]]
load tsk_divider_cap_lower
sg13g2::cap_cmim_draw [dict merge $capacitor [list w $lower_side l $lower_side]]

# The kit's via and tap procedures read the box in internal units.
load tsk_divider
box values 0 0 0 0
units internal

# MAIN ROW
# Position 0 and 32 are the dummies. The lower string takes the odd
# positions and the upper string the even ones, so both have their centroid
# at position 16. Each entry is a position, the instance, its top net and
# its bottom net.
set main_half [expr {[length_of xupper1] / 2.0}]

set row [list {0 xdummy_left vss vss} {32 xdummy_right vss vss}]
for {set k 1} {$k <= 15} {incr k} {
    set previous [expr {$k == 1 ? "vout" : "upper[expr {$k - 1}]"}]
    set next [expr {$k == 15 ? "trim25" : "upper$k"}]
    if {$k % 2} {
        lappend row [list [expr {2 * $k}] xupper$k $next $previous]
    } else {
        lappend row [list [expr {2 * $k}] xupper$k $previous $next]
    }
}
for {set j 1} {$j <= 16} {incr j} {
    set n [expr {17 - $j}]
    set previous [expr {$n == 16 ? "trim0" : "lower$n"}]
    set next [expr {$n == 1 ? "vss" : "lower[expr {$n - 1}]"}]
    if {$j % 2} {
        lappend row [list [expr {33 - 2 * $j}] xlower$n $previous $next]
    } else {
        lappend row [list [expr {33 - 2 * $j}] xlower$n $next $previous]
    }
}

foreach unit $row {
    place [unit_cell [lindex $unit 1]] [expr {[lindex $unit 0] * $pitch}] 0
}

# MAIN TRACKS
# Pairs of the upper string take the inner track of each side and pairs of
# the lower string the next one, because their spans overlap by one position.
proc past_row {offset} {
    return [expr {$::main_half + $offset}]
}
set levels [dict create upper [list [past_row 1.85] [expr {-[past_row 1.85]}]] \
    lower [list [past_row 3.35] [expr {-[past_row 3.35]}]]]
set pins [dict create]
foreach unit $row {
    lassign $unit position name top bottom
    set pad [pad_of $name]
    dict lappend pins $top [list [expr {$position * $pitch}] $pad]
    dict lappend pins $bottom [list [expr {$position * $pitch}] [expr {-$pad}]]
}
dict for {net places} $pins {
    if {![regexp {^(upper|lower)[0-9]+$} $net -> string]} continue
    set side [expr {[lindex $places 0 1] > 0 ? 0 : 1}]
    set level [lindex [dict get $levels $string] $side]
    set xs {}
    foreach place $places {
        lassign $place x pad
        stub_to $x $pad $level
        lappend xs $x
    }
    track $level [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# TRIM SEGMENT
# xtrim25 at the left, xtrim1 at the right. Neighbours join on Metal1 at
# their heads, alternately at the bottom and the top.
set trim_x0 70.0
set trim_length [length_of xtrim1]
set trim_y [expr {$main_half - $trim_length / 2.0}]
set trim_top_pad [expr {$trim_y + $trim_length / 2.0 + 0.28}]
set trim_bottom_pad [expr {$trim_y - $trim_length / 2.0 - 0.28}]
for {set q 0} {$q < 25} {incr q} {
    set name xtrim[expr {25 - $q}]
    if {[length_of $name] != $trim_length} {error "$name differs from xtrim1; the straps need equal trim units"}
    place [unit_cell $name] [expr {$trim_x0 + $q * $pitch}] $trim_y
}
for {set q 0} {$q < 24} {incr q} {
    set pad [expr {$q % 2 ? $trim_top_pad : $trim_bottom_pad}]
    paint_box m1 [expr {$trim_x0 + $q * $pitch - 0.23}] [expr {$pad - 0.1}] \
        [expr {$trim_x0 + ($q + 1) * $pitch + 0.23}] [expr {$pad + 0.1}]
}

# trim25, from the last upper unit to xtrim25's top
set trim25_level [past_row 4.85]
stub_to [expr {30 * $pitch}] [pad_of xupper15] $trim25_level
stub_to $trim_x0 $trim_top_pad $trim25_level
track $trim25_level [expr {30 * $pitch}] $trim_x0

# trim0, from xtrim1's bottom round the right of the segment to the first lower unit
set trim0_level [past_row 6.35]
set trim0_return [expr {$trim_bottom_pad - 2.0}]
set trim0_x [expr {$trim_x0 + 24 * $pitch}]
set trim0_turn [expr {$trim0_x + 3.0}]
stub_to [expr {31 * $pitch}] [pad_of xlower16] $trim0_level
track $trim0_level [expr {31 * $pitch}] $trim0_turn
paint_box m2 [expr {$trim0_turn - $track / 2.0}] $trim0_return \
    [expr {$trim0_turn + $track / 2.0}] $trim0_level
stub_to $trim0_x $trim_bottom_pad $trim0_return
track $trim0_return $trim0_x $trim0_turn

# CAPACITORS
# Upper capacitor low, lower capacitor high, both centred under the trim segment.
set cap_x [expr {$trim_x0 + 22.0}]
set lower_y 20.0
set upper_y [expr {-25.0}]
place tsk_divider_cap_lower [expr {$cap_x}] [expr {$lower_y + $lower_side / 2.0}]
place tsk_divider_cap_upper [expr {$cap_x}] [expr {$upper_y + $upper_side / 2.0}]

# vdiv: the tap's Metal1 strap falls to a stack, and TopMetal1 joins both top plates
set tap_x [expr {$trim_x0 + 22.5 * $pitch}]
set tap_y [expr {$trim_bottom_pad - 4.0}]
paint_box m1 [expr {$tap_x - $stub / 2.0}] $trim_bottom_pad [expr {$tap_x + $stub / 2.0}] [expr {$tap_y - $stub / 2.0}]
via1_at $tap_x $tap_y
stack_at $tap_x $tap_y 6
paint_box m6 $cap_x [expr {$tap_y - 1.0}] [expr {$tap_x + 0.82}] [expr {$tap_y + 1.0}]
paint_box m6 [expr {$cap_x - 1.0}] [expr {$tap_y + 1.0}] [expr {$cap_x + 1.0}] [expr {$upper_y + $upper_side / 2.0}]
set vdiv_label [list $tap_x [expr {$tap_y + 2.0}]]

# vout: upper capacitor's bottom plate down on Metal5 to a stack on the vout track
set vout_level [expr {-[past_row 4.85]}]
set vout_x [expr {$cap_x - $upper_side / 2.0 + 2.0}]
paint_box m5 [expr {$vout_x - 1.0}] [expr {$upper_y - 0.6}] [expr {$vout_x + 1.0}] $vout_level
stack_at $vout_x $vout_level 5
stub_to [expr {2 * $pitch}] [expr {-[pad_of xupper1]}] $vout_level
track $vout_level [expr {2 * $pitch}] $vout_x

# vss: a substrate tap under a Metal2 track on each side, joined at the left
set vss_top [past_row 9.35]
set vss_bottom [expr {-[past_row 9.35]}]
set tap_top [past_row 8.35]
set vss_left [expr {-4.0}]
set vss_right [expr {33 * $pitch}]
foreach {level tap_level} [list $vss_top $tap_top $vss_bottom [expr {-$tap_top}]] {
    box values [snap $vss_left]um [snap [expr {$tap_level - 0.15}]]um [snap $vss_right]um [snap [expr {$tap_level + 0.15}]]um
    sg13g2::subconn_draw
    paint_box m1 $vss_left [expr {$tap_level - ($level > 0 ? 0.15 : -0.15)}] \
        $vss_right [expr {$level + ($level > 0 ? 0.2 : -0.2)}]
    box values [snap $vss_left]um [snap [expr {$level - 0.15}]]um [snap $vss_right]um [snap [expr {$level + 0.15}]]um
    sg13g2::via1_draw
    track $level $vss_left $vss_right
}
paint_box m2 [expr {$vss_left - 0.2}] [expr {$vss_bottom - 0.2}] [expr {$vss_left + 0.2}] [expr {$vss_top + 0.2}]
foreach place [dict get $pins vss] {
    lassign $place x pad
    set end [expr {$pad > 0 ? $tap_top : -$tap_top}]
    paint_box m1 [expr {$x - $stub / 2.0}] $pad [expr {$x + $stub / 2.0}] $end
}

# lower capacitor's bottom plate: Metal5 tab left, Metal3 up to the top vss track
set vss_x [expr {$cap_x - $lower_side / 2.0 - 3.0}]
set vss_tab_y [expr {$lower_y + $lower_side / 2.0}]
paint_box m5 [expr {$cap_x - $lower_side / 2.0}] [expr {$vss_tab_y - 1.0}] $vss_x [expr {$vss_tab_y + 1.0}]
stack_at $vss_x $vss_tab_y 5
paint_box m3 [expr {$vss_x - 0.6}] $vss_tab_y [expr {$vss_x + 0.6}] $vss_top
paint_box via2 [expr {$vss_x - 0.5}] [expr {$vss_top - 0.2}] [expr {$vss_x + 0.5}] [expr {$vss_top + 0.2}]
track $vss_top $vss_right $vss_x

# PORTS
proc port_label {name layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}
port_label vout m2 [expr {10 * $pitch}] $vout_level
port_label vss m2 [expr {10 * $pitch}] $vss_top
port_label vdiv m1 {*}$vdiv_label

select top cell
gds write $gds_path
quit -noprompt
