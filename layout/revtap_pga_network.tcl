# run from build/layout/revtap_pga_network under the PDK's magicrc, as make layout_pga_network does

drc off
snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# device cells, gate contacted below the diffusion
proc device {cell generator w l nf} {
    set params [sky130::${generator}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc 0 botc 1] {
        dict set params $key $value
    }
    set generated [magic::gencell_makecell sky130::$generator {*}$params]
    cellname rename $generated $cell
    set kind [string index [lindex [split $generator _] 4] 0]
    set ::size($cell) [list $kind $w $l $nf]
}

set nch sky130_fd_pr__nfet_01v8
set pch sky130_fd_pr__pfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
device network_logic_n $nch 0.42 0.15 1
device network_stack_n $nch 0.84 0.15 1
device network_logic_p $pch 0.84 0.15 1
device network_switch_n1 $nlvt 2 0.35 1
device network_switch_n2 $nlvt 2 0.35 2
device network_switch_n4 $nlvt 2 0.35 4
device network_switch_p1 $plvt 4 0.35 1
device network_switch_p2 $plvt 4 0.35 2
device network_switch_p4 $plvt 4 0.35 4
device network_park $nlvt 0.42 1 1

# resistor units in one row, bar i at first_bar + i * bar_pitch
set units 92
set bar_pitch 0.83
set first_bar 2.0
set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
foreach {key value} [list l 24 nx $units guard 0] {
    dict set params $key $value
}
cellname rename [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$params] network_units

cellname create revtap_pga_network
load revtap_pga_network

# floor plan from the VDDA rail up to the stripe tracks
set width 79.3
set gate_pitch 0.55
set gate_track0 1.6
set diff_bottom 9.3
set stripe_pitch 0.7
set stripe_track0 14.0
set head_outer 14.05
set head_inner 11.945

set gate_order {EN GAIN1 GAIN0 gain1_b gain0_b en_b feedback_on select_0db_b select_6db_b
    select_12db_b select_0db select_6db select_12db}
set index 0
foreach net $gate_order {
    set gate_y($net) [expr {$gate_track0 + $index * $gate_pitch}]
    incr index
}

# The P side's summing node and branch ends keep to tracks below the N side's, with a rail
# between the two summing nodes and a free track between the two groups, because a coupling
# between the sides loads the summing nodes twice over in the differential loop. The logic's
# outputs lie left of the switches and share those tracks.
set stripe_order {
    {SUMP en_b} VSSA {SUMN feedback_on} VDDA {pfr gain1_b} {p1r gain0_b} {p2r select_0db_b}
    p4r select_6db_b n4r {n2r select_12db_b} {n1r select_0db} {nfr select_6db} select_12db
    VINP VINN
}
set index 0
foreach nets $stripe_order {
    foreach net $nets {
        set stripe_y($net) [expr {$stripe_track0 + $index * $stripe_pitch}]
    }
    incr index
}

# the resistor row above the tracks, then the output tracks and the park switches
set row_center [expr {$stripe_y(VINN) + 0.8 + $head_outer}]
set top_edge [expr {$row_center + $head_outer}]
set out_track(OUTP) [expr {$top_edge + 0.95}]
set out_track(OUTN) [expr {$top_edge + 1.65}]
set park_gate_y [expr {$top_edge + 2.3}]
set park_bottom [expr {$top_edge + 3.3}]
set mid_y [expr {$top_edge + 4.4}]
set height [expr {$top_edge + 6.0}]

# x of every point that a track must reach, drawn at the end
proc connect {key x} {
    global track
    lappend track($key) $x
}

proc place {cell name x} {
    global diff_bottom size
    lassign $size($cell) kind w l nf
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    box position [um $x] [um [expr {$diff_bottom + $w / 2.0 - $shift}]]
    getcell $cell child 0 0
    identify $name
}

proc stripe_x {cell x k} {
    global size
    lassign $size($cell) kind w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc half_width {cell} {
    global size
    lassign $size($cell) kind w l nf
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
}

# a source or drain up to its stripe track
proc stripe_up {net cell x k} {
    global diff_bottom size stripe_y
    lassign $size($cell) kind w l nf
    set sx [stripe_x $cell $x $k]
    rect metal1 [expr {$sx - 0.115}] [expr {$diff_bottom + $w - 0.1}] [expr {$sx + 0.115}] $stripe_y($net)
    via1 $sx $stripe_y($net)
    connect stripe:$net $sx
}

# all gates of a device joined by one bar, then down to the gate track
proc gate_down {net cell x} {
    global diff_bottom size gate_y
    lassign $size($cell) kind w l nf
    set pitch [expr {$l + 0.29}]
    set top [expr {$diff_bottom - ($kind eq "n" ? 0.16 : 0.205)}]
    set bottom [expr {$top - 0.23}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    rect metal1 [expr {$first - 0.155}] $bottom [expr {$last + 0.155}] $top
    rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $gate_y($net)
    via1 $x $gate_y($net)
    connect gate:$net $x
}

# body tap up to its rail's stripe track, an n-tap also down to the VDDA rail
proc tap {type x} {
    global diff_bottom stripe_y
    set net [expr {$type eq "psub" ? "VSSA" : "VDDA"}]
    set y0 [expr {$diff_bottom + 0.3}]
    rect ${type}diff [expr {$x - 0.205}] [expr {$y0 - 0.205}] [expr {$x + 0.205}] [expr {$y0 + 0.205}]
    rect ${type}diffcont [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y0 - 0.17}] [expr {$x + 0.085}] [expr {$y0 + 0.17}]
    rect viali [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.085}]
    set bottom [expr {$type eq "psub" ? $y0 - 0.145 : 1.0}]
    rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $stripe_y($net)
    via1 $x $stripe_y($net)
    connect stripe:$net $x
}

# metal3 between a stripe track and a gate track
proc riser {net x} {
    global stripe_y gate_y
    rect metal3 [expr {$x - 0.15}] $gate_y($net) [expr {$x + 0.15}] $stripe_y($net)
    via2 $x $gate_y($net)
    via2 $x $stripe_y($net)
    connect gate:$net $x
    connect stripe:$net $x
}

# Device row: cell, instance, stripe nets from the left, gate, and "riser" where the last
# stripe's net also climbs to its gate track. Taps stand alone.
set logic {
    tap psub
    network_logic_n XIENN {VSSA en_b} EN
    network_logic_n XIONN {feedback_on VSSA} en_b
    network_logic_n XIG1N {VSSA gain1_b} GAIN1
    network_logic_n XIG0N {gain0_b VSSA} GAIN0
    network_stack_n XS0N3 {VSSA stack_0db_2} gain0_b
    network_stack_n XS0N2 {stack_0db_2 stack_0db_1} gain1_b
    network_stack_n XS0N1 {stack_0db_1 select_0db_b} EN
    network_logic_n XI0N {VSSA select_0db} select_0db_b riser
    network_stack_n XS6N3 {VSSA stack_6db_2} GAIN0
    network_stack_n XS6N2 {stack_6db_2 stack_6db_1} gain1_b
    network_stack_n XS6N1 {stack_6db_1 select_6db_b} EN
    network_logic_n XI6N {select_6db VSSA} select_6db_b
    network_stack_n XS12N2 {VSSA stack_12db_1} GAIN1
    network_stack_n XS12N1 {stack_12db_1 select_12db_b} EN
    network_logic_n XI12N {select_12db VSSA} select_12db_b
    tap psub
    tap nsub
    network_logic_p XIENP {VDDA en_b} EN riser
    network_logic_p XIONP {VDDA feedback_on} en_b riser
    network_logic_p XIG1P {VDDA gain1_b} GAIN1 riser
    network_logic_p XIG0P {VDDA gain0_b} GAIN0 riser
    network_logic_p XS0P1 {VDDA select_0db_b} EN
    network_logic_p XS0P2 {VDDA select_0db_b} gain1_b riser
    network_logic_p XS0P3 {VDDA select_0db_b} gain0_b
    network_logic_p XI0P {VDDA select_0db} select_0db_b
    network_logic_p XS6P1 {VDDA select_6db_b} EN
    network_logic_p XS6P2 {VDDA select_6db_b} gain1_b riser
    network_logic_p XS6P3 {VDDA select_6db_b} GAIN0
    network_logic_p XI6P {VDDA select_6db} select_6db_b riser
    network_logic_p XS12P1 {VDDA select_12db_b} EN
    network_logic_p XS12P2 {VDDA select_12db_b} GAIN1 riser
    network_logic_p XI12P {VDDA select_12db} select_12db_b riser
    tap nsub
}

# each side's switches together, mirrored about a tap, summing-node stripes inside
set switches {
    tap psub
    network_switch_n1 XSP4N1 {p4r SUMP} select_0db
    network_switch_n2 XSP2N {p2r SUMP p2r} select_6db
    network_switch_n4 XSP1N {p1r SUMP p1r SUMP p1r} select_12db
    network_switch_n1 XSPFN1 {SUMP pfr} feedback_on
    tap psub
    network_switch_n1 XSNFN1 {nfr SUMN} feedback_on
    network_switch_n4 XSN1N {n1r SUMN n1r SUMN n1r} select_12db
    network_switch_n2 XSN2N {n2r SUMN n2r} select_6db
    network_switch_n1 XSN4N1 {SUMN n4r} select_0db
    tap psub
    tap nsub
    network_switch_p1 XSP4P1 {p4r SUMP} select_0db_b
    network_switch_p2 XSP2P {p2r SUMP p2r} select_6db_b
    network_switch_p4 XSP1P {p1r SUMP p1r SUMP p1r} select_12db_b
    network_switch_p1 XSPFP1 {SUMP pfr} en_b
    tap nsub
    network_switch_p1 XSNFP1 {nfr SUMN} en_b
    network_switch_p4 XSN1P {n1r SUMN n1r SUMN n1r} select_12db_b
    network_switch_p2 XSN2P {n2r SUMN n2r} select_6db_b
    network_switch_p1 XSN4P1 {SUMN n4r} select_0db_b
    tap nsub
}

# centre x of each item from the left edge of the first, gaps from diffusion to diffusion
proc layout_row {items} {
    set cursor 0.0
    set last ""
    set positions {}
    foreach line [split [string trim $items] "\n"] {
        set line [string trim $line]
        set cell [lindex $line 0]
        if {$cell eq "tap"} {
            set kind [lindex $line 1]
            set half 0.205
        } else {
            set kind device
            set half [half_width $cell]
        }
        if {$last ne ""} {
            if {$last eq "device" && $kind eq "device"} {
                set gap 0.3
            } elseif {$last eq "device" || $kind eq "device"} {
                set gap 0.4
            } else {
                set gap 0.8
            }
            set cursor [expr {$cursor + $gap}]
        }
        lappend positions [expr {$cursor + $half}]
        set cursor [expr {$cursor + 2 * $half}]
        set last $kind
    }
    return [list $positions $cursor]
}

# the row's p-channel devices sit in one n-well, from its first n-tap to its last
proc draw_row {items start} {
    global diff_bottom size
    lassign [layout_row $items] positions
    set well {}
    set well_top 0
    foreach line [split [string trim $items] "\n"] u $positions {
        set line [string trim $line]
        set x [expr {$start + $u}]
        set cell [lindex $line 0]
        if {$cell eq "tap"} {
            set type [lindex $line 1]
            tap $type $x
            if {$type eq "nsub"} {
                lappend well $x
            }
            continue
        }
        lassign $line cell name nets gate riser
        lassign $size($cell) kind w l nf
        place $cell $name $x
        set k 0
        foreach net $nets {
            if {[string match stack_* $net]} {
                lappend stack($net) [stripe_x $cell $x $k]
            } else {
                stripe_up $net $cell $x $k
            }
            incr k
        }
        gate_down $gate $cell $x
        if {$riser eq "riser"} {
            riser [lindex $nets end] [stripe_x $cell $x $nf]
        }
        if {$kind eq "p"} {
            set well_top [expr {max($well_top, $diff_bottom + $w + 0.4)}]
        }
    }
    if {[llength $well]} {
        set left [lindex $well 0]
        set right [lindex $well end]
        rect nwell [expr {$left - 0.605}] [expr {$diff_bottom - 0.6}] [expr {$right + 0.605}] $well_top
    }

    # series nodes of the stacks, joined just above the diffusion
    set y [expr {$diff_bottom + 0.84 + 0.3}]
    foreach net [array names stack] {
        lassign [lsort -real $stack($net)] x1 x2
        rect metal1 [expr {$x1 - 0.115}] [expr {$diff_bottom + 0.74}] [expr {$x1 + 0.115}] [expr {$y + 0.115}]
        rect metal1 [expr {$x2 - 0.115}] [expr {$diff_bottom + 0.74}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
        rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
    }
}

# logic from the left, switches ending just left of the right dummies' strap
set logic_start 1.6
lassign [layout_row $switches] - switches_width
set switches_start [expr {77.5 - $switches_width}]
draw_row $logic $logic_start
draw_row $switches $switches_start

# resistor row
proc bar_x {i} {
    global first_bar bar_pitch
    return [expr {$first_bar + $i * $bar_pitch}]
}
box position [um [expr {[bar_x 0] + ($units - 1) * $bar_pitch / 2.0}]] [um $row_center]
getcell network_units child 0 0
identify xunits

# on the bottom heads, the N side's jumpers nearer the body and the branch ends nearer the edge
set bottom_edge [expr {$row_center - $head_outer}]
set jumper_y [expr {$row_center - $head_inner - 0.35}]
set end_y [expr {$bottom_edge + 0.35}]

# Branches in row order, two dummies at each end of the row. Within a branch the sides
# alternate in pairs (P P N N), which has half the side-to-side boundaries of single units,
# because a coupling across a boundary loads both strings twice over in the differential
# loop. Every branch enters at the bottom, and with an even number of units both its ends
# sit on that edge.
set branches {4r 16 2r 8 1r 4 f 16}
set column 2
foreach {branch count} $branches {
    foreach side {p n} offset {0 2} {
        for {set k 1} {$k <= $count} {incr k} {
            set unit($side$branch,$k) [expr {$column + 4 * (($k - 1) / 2) + ($k - 1) % 2 + $offset}]
        }
    }
    set column [expr {$column + 2 * $count}]
}

# series jumpers, a pair's two units across their top heads and pair to pair at the bottom,
# the P side by metal1 loops outside the heads and the N side on metal2 across them
proc jumper {side i j edge} {
    global jumper_y bottom_edge top_edge
    set x1 [bar_x $i]
    set x2 [bar_x $j]
    if {$edge eq "top"} {
        hwire metal1 [expr {$top_edge - 0.25}] [expr {$x1 - 0.125}] [expr {$x2 + 0.125}] 0.3
    } elseif {$side eq "p"} {
        set y1 [expr {$bottom_edge - 0.45}]
        set y2 [expr {$bottom_edge - 0.19}]
        rect metal1 [expr {$x1 - 0.125}] $y1 [expr {$x1 + 0.125}] [expr {$bottom_edge + 0.2}]
        rect metal1 [expr {$x2 - 0.125}] $y1 [expr {$x2 + 0.125}] [expr {$bottom_edge + 0.2}]
        rect metal1 [expr {$x1 - 0.125}] $y1 [expr {$x2 + 0.125}] $y2
    } else {
        via1 $x1 $jumper_y
        via1 $x2 $jumper_y
        hwire metal2 $jumper_y $x1 $x2 0.3
    }
}

foreach {branch count} $branches {
    foreach side {p n} {
        for {set k 1} {$k < $count} {incr k} {
            set edge [expr {$k % 2 ? "top" : "bottom"}]
            jumper $side $unit($side$branch,$k) $unit($side$branch,[expr {$k + 1}]) $edge
        }
    }
}

# metal3 from a bottom head down to a stripe track
proc drop {net i} {
    global end_y stripe_y
    set x [bar_x $i]
    via1 $x $end_y
    via2 $x $end_y
    rect metal3 [expr {$x - 0.15}] $stripe_y($net) [expr {$x + 0.15}] $end_y
    via2 $x $stripe_y($net)
    connect stripe:$net $x
}

foreach branch {4r 2r 1r} {
    drop VINP $unit(p$branch,1)
    drop VINN $unit(n$branch,1)
}
drop p4r $unit(p4r,16)
drop n4r $unit(n4r,16)
drop p2r $unit(p2r,8)
drop n2r $unit(n2r,8)
drop p1r $unit(p1r,4)
drop n1r $unit(n1r,4)
drop pfr $unit(pf,16)
drop nfr $unit(nf,16)

# The outputs come down over their own first feedback units to the bottom heads, so the
# feedback branches' switch ends drop straight to their tracks and the output wiring stays
# away from the summing nodes.
foreach net {OUTN OUTP} side {p n} {
    set x [bar_x $unit(${side}f,1)]
    via1 $x $end_y
    via2 $x $end_y
    rect metal3 [expr {$x - 0.15}] $end_y [expr {$x + 0.15}] $out_track($net)
    hwire metal3 $out_track($net) [expr {$x - 0.15}] $width 0.3
}

# dummy heads joined in pairs and strapped to the VSSA rail, the left strap also to VSSA's
# stripe track
foreach {i x} [list 0 1.2 [expr {$units - 2}] 78.3] {
    set x1 [expr {min($x - 0.15, [bar_x $i] - 0.125)}]
    set x2 [expr {max($x + 0.15, [bar_x [expr {$i + 1}]] + 0.125)}]
    rect metal1 $x1 [expr {$row_center - $head_outer}] $x2 [expr {$row_center - $head_inner}]
    rect metal1 $x1 [expr {$row_center + $head_inner}] $x2 [expr {$row_center + $head_outer}]
    set bottom [expr {$i == 0 ? $stripe_y(VSSA) - 0.16 : $row_center - $head_outer}]
    vwire metal1 $x $bottom [expr {$height - 0.5}] 0.3
}
via1 1.2 $stripe_y(VSSA)
connect stripe:VSSA 1.2

# park switches above the output tracks, gates on en_b from the logic
set park_riser [expr {[bar_x 42] + $bar_pitch / 2.0}]
rect metal3 [expr {$park_riser - 0.15}] $gate_y(en_b) [expr {$park_riser + 0.15}] $park_gate_y
via2 $park_riser $gate_y(en_b)
via2 $park_riser $park_gate_y
connect gate:en_b $park_riser
set park_gate_x [list $park_riser]
foreach name {XPARKP XPARKN} x {64.0 66.5} nets {{OUTP MID} {MID OUTN}} {
    box position [um $x] [um [expr {$park_bottom + 0.21 - 0.155}]]
    getcell network_park child 0 0
    identify $name
    foreach net $nets k {0 1} {
        set sx [expr {$x + ($k - 0.5) * 1.29}]
        if {$net eq "MID"} {
            rect metal1 [expr {$sx - 0.115}] [expr {$park_bottom + 0.32}] [expr {$sx + 0.115}] $mid_y
            via1 $sx $mid_y
            lappend mid_xs $sx
        } else {
            # the long gate's contact fills the space below the diffusion, so the drain steps out
            set jog [expr {$sx + ($k ? 0.35 : -0.35)}]
            rect metal1 [expr {min($sx, $jog) - 0.115}] $park_bottom \
                [expr {max($sx, $jog) + 0.115}] [expr {$park_bottom + 0.33}]
            rect metal1 [expr {$jog - 0.115}] $out_track($net) [expr {$jog + 0.115}] [expr {$park_bottom + 0.33}]
            via1 $jog $out_track($net)
            via2 $jog $out_track($net)
        }
    }
    set top [expr {$park_bottom - 0.16}]
    rect metal1 [expr {$x - 0.155}] [expr {$top - 0.23}] [expr {$x + 0.155}] $top
    rect metal1 [expr {$x - 0.115}] $park_gate_y [expr {$x + 0.115}] $top
    via1 $x $park_gate_y
    lappend park_gate_x $x
}
hwire metal2 $park_gate_y [expr {[lindex $park_gate_x 0] - 0.15}] [expr {[lindex $park_gate_x end] + 0.15}] 0.3
hwire metal2 $mid_y [expr {[lindex [lsort -real $mid_xs] 0] - 0.15}] $width 0.3

# VDDA rail below, VSSA rail above on a substrate tap strip
foreach layer {metal1 metal2} {
    rect $layer 0 0 $width 1.0
    rect $layer 0 [expr {$height - 1.0}] $width $height
}
for {set x 0.6} {$x < $width - 0.4} {set x [expr {$x + 1.5}]} {
    via1 $x 0.5
    via1 $x [expr {$height - 0.5}]
}
set y [expr {$height - 0.5}]
rect psubdiff 0.3 [expr {$y - 0.2}] [expr {$width - 0.3}] [expr {$y + 0.2}]
rect locali 0.3 [expr {$y - 0.085}] [expr {$width - 0.3}] [expr {$y + 0.085}]
for {set x 0.55} {$x < $width - 0.5} {set x [expr {$x + 0.5}]} {
    rect psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# pins reach the edges on their own tracks
foreach net {VINP VINN} {
    connect stripe:$net 0.15
}
foreach net {SUMP SUMN} {
    connect stripe:$net [expr {$width - 0.15}]
}
foreach net {GAIN1 GAIN0} {
    connect gate:$net 0.15
}
connect gate:EN [expr {$width - 0.15}]

# tracks on metal2
foreach key [array names track] {
    lassign [split $key :] field net
    set y [expr {$field eq "gate" ? $gate_y($net) : $stripe_y($net)}]
    set xs [lsort -real $track($key)]
    hwire metal2 $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] 0.2
}

# ports in the schematic's order, and the select nets named for probes
proc pin_box {name} {
    global stripe_y gate_y out_track mid_y width height
    switch $name {
        VINP - VINN {return [list metal2 0 [expr {$stripe_y($name) - 0.1}] 0.5 [expr {$stripe_y($name) + 0.1}]]}
        SUMP - SUMN {return [list metal2 [expr {$width - 0.5}] [expr {$stripe_y($name) - 0.1}] $width [expr {$stripe_y($name) + 0.1}]]}
        OUTP - OUTN {return [list metal3 [expr {$width - 0.5}] [expr {$out_track($name) - 0.15}] $width [expr {$out_track($name) + 0.15}]]}
        EN {return [list metal2 [expr {$width - 0.5}] [expr {$gate_y(EN) - 0.1}] $width [expr {$gate_y(EN) + 0.1}]]}
        GAIN1 - GAIN0 {return [list metal2 0 [expr {$gate_y($name) - 0.1}] 0.5 [expr {$gate_y($name) + 0.1}]]}
        MID {return [list metal2 [expr {$width - 0.5}] [expr {$mid_y - 0.1}] $width [expr {$mid_y + 0.1}]]}
        VDDA {return [list metal1 0 0 $width 1.0]}
        VSSA {return [list metal1 0 [expr {$height - 1.0}] $width $height]}
    }
}

set index 1
foreach name {VINP VINN SUMP SUMN OUTP OUTN EN GAIN1 GAIN0 MID VDDA VSSA} {
    lassign [pin_box $name] layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
    incr index
}
foreach net {select_0db select_6db select_12db} {
    set x [expr {[lindex [lsort -real $track(gate:$net)] 0] + 0.6}]
    box values [um [expr {$x - 0.1}]] [um [expr {$gate_y($net) - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$gate_y($net) + 0.1}]]
    label $net c metal2
}

save revtap_pga_network
gds write revtap_pga_network.gds
quit -noprompt
