set gds_path $env(LAYOUT_GDS)
set folder $env(EXTRACT_DIR)

# The top cell is flattened first, so every net takes its name from a label
# of the top cell, as in the sign-off's own extraction.
gds read $gds_path
load tsk_pump
select top cell
flatten tsk_pump_flat
load tsk_pump_flat
cd $folder

# DEEP N-WELLS
# Magic's output rules grow each deep n-well over the n-well ring that ties
# it, so each region of that output layer is one isolbox, ring included. Its
# p-well is named from the p-well paint inside the ring, and its deep n-well
# from the deep n-well paint at its centre. A name that Magic cannot give is
# written as a dash, for the netlist script to refuse.
proc node_in {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area $layer
    if {[catch {getnode} found]} {set found ""}
    select clear
    return [expr {[llength $found] == 1 ? [lindex $found 0] : "-"}]
}

select top cell
cif see DNWELL
set handle [open tsk_pump_wells.txt w]
for {set index 1} {$index <= [feedback count]} {incr index} {
    feedback find $index
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set isolation [node_in dnwell [expr {$cx - 0.5}] [expr {$cy - 0.5}] [expr {$cx + 0.5}] [expr {$cy + 0.5}]]
    set well [node_in pwell [expr {$x1 + 1.5}] [expr {$y1 + 1.5}] [expr {$x2 - 1.5}] [expr {$y2 - 1.5}]]
    puts $handle "$x1 $y1 $x2 $y2 $well $isolation"
}
close $handle
feedback clear

# EXTRACTION
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o tsk_pump_flat.spice
quit -noprompt
