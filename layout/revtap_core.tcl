# run from build/layout/revtap_core under the PDK's magicrc, as make layout_core does

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir revtap_core_comparator.tcl]
source [file join $layout_dir revtap_core_taps.tcl]

# internal units, 200 a micron
snap internal
set um 200
set gap [expr {9 * $um}]

# label of a child's pin, as a box in the child and its layer
# In batch Magic, findlabel fails after a load until the box is set again in the loaded cell.
proc pin_of {cell name} {
    load $cell
    box values 0 0 0 0
    select clear
    findlabel $name
    set area [box values]
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    return [list $area $layer]
}

proc cell_box {cell} {
    load $cell
    box values 0 0 0 0
    select top cell
    set area [select bbox]
    select clear
    return $area
}

proc shift {area dx dy} {
    lassign $area x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

set comparator_ports {TOPP TOPN CLK CMP_EN CMP VDDA VSSA}
set taps_ports {EXT3 EXT2 EXT1 EXT0 BEP BEN T1 MID T3 VREFP VREFN VDDA VSSA}
foreach name $comparator_ports {set comparator_pin($name) [pin_of revtap_core_comparator $name]}
foreach name $taps_ports {set taps_pin($name) [pin_of revtap_core_taps $name]}
lassign [cell_box revtap_core_comparator] cx1 cy1 cx2 cy2
lassign [cell_box revtap_core_taps] tx1 ty1 tx2 ty2

# placement, both cells on one baseline
load revtap_core
box values 0 0 0 0
getcell revtap_core_comparator
identify xcomparator
set taps_dx [expr {$cx2 + $gap - $tx1}]
set taps_dy [expr {$cy1 - $ty1}]
box values $taps_dx $taps_dy $taps_dx $taps_dy
getcell revtap_core_taps
identify xtaps
select clear

# rails: a met2 stub from each rail into the gap, joined there by a met3 bar
set taps_left [expr {$tx1 + $taps_dx}]
set bar_x [expr {$cx2 + 2 * $um}]
set width $um
foreach name {VSSA VDDA} {
    lassign [lindex $comparator_pin($name) 0] - py1 - py2
    lassign [shift [lindex $taps_pin($name) 0] $taps_dx $taps_dy] - qy1 - qy2
    box values [expr {$cx2 - $um}] $py1 [expr {$bar_x + $width}] [expr {$py1 + $width}]
    paint metal2
    box values $bar_x $qy1 [expr {$taps_left + $um}] [expr {$qy1 + $width}]
    paint metal2
    box values $bar_x [expr {min($py1, $qy1)}] [expr {$bar_x + $width}] [expr {max($py1, $qy1) + $width}]
    paint metal3
    foreach y [list $py1 $qy1] {
        box values [expr {$bar_x + 30}] [expr {$y + 30}] [expr {$bar_x + $width - 30}] [expr {$y + $width - 30}]
        paint via2
    }
    set bar_x [expr {$bar_x + 3 * $um}]
}

# ports in the schematic's order, labelled on the pins' own metal
set order {TOPP TOPN CLK CMP_EN CMP EXT3 EXT2 EXT1 EXT0 BEP BEN MID VREFP VREFN VDDA VSSA}
set index 1
foreach name $order {
    if {[info exists comparator_pin($name)]} {
        lassign $comparator_pin($name) area layer
    } else {
        lassign $taps_pin($name) area layer
        set area [shift $area $taps_dx $taps_dy]
    }
    box values {*}$area
    paint $layer
    label $name center $layer
    # port NAME make stops batch Magic, so the new label is selected and made a port
    select clear
    select area label
    port make $index
    select clear
    incr index
}

# tap nets named for the benches' probes
foreach {name net} {T1 t1 T3 t3} {
    lassign $taps_pin($name) area layer
    box values {*}[shift $area $taps_dx $taps_dy]
    paint $layer
    label $net center $layer
}

save revtap_core
gds write revtap_core.gds
quit -noprompt
