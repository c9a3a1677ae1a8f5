namespace eval revtap_taps {

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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

# vertical and horizontal wires, centred on a line
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# the generator names its cell by a hash, so the cell is renamed to keep
# it apart from the comparator's devices in the same session
proc device {cell generator args} {
    box values 0 0 0 0
    set params [sky130::${generator}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    magic::gencell sky130::$generator tap_scratch {*}$params
    set generated [instance list celldef tap_scratch]
    select cell tap_scratch
    delete
    cellname rename $generated $cell
}

proc place {cell name x y} {
    box position [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc build {} {
    variable cells

    if {[lsearch [cellname list allcells] revtap_core_taps] < 0} {
        cellname create revtap_core_taps
    }
    load revtap_core_taps
    box values -1000um -1000um 1000um 1000um
    select area
    delete

    # device cells
    device tap_string sky130_fd_pr__res_high_po_0p35 l 34 nx 18 guard 0
    device tap_switch_n sky130_fd_pr__nfet_01v8_lvt w 2 l 0.35 topc 1 botc 0 viagb 100
    device tap_switch_p sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 topc 0 botc 1 viagt 100
    device tap_ref_n sky130_fd_pr__nfet_01v8 w 2 l 0.15 topc 1 botc 0 viagb 100
    device tap_ref_p sky130_fd_pr__pfet_01v8 w 4 l 0.15 topc 0 botc 1 viagt 100
    device tap_inv_n sky130_fd_pr__nfet_01v8 w 1 l 0.15 topc 1 botc 0 viagb 100
    device tap_inv_p sky130_fd_pr__pfet_01v8 w 2 l 0.15 topc 0 botc 1 viagt 100
    set cells {tap_string tap_switch_n tap_switch_p tap_ref_n tap_ref_p tap_inv_n tap_inv_p}
    load revtap_core_taps

    # floor plan
    set width 48.6
    set height 41.5
    set pitch 3.6
    set first_column 20.8
    set vss_riser 17.3
    set vdd_riser 18.3

    # device rows, origin heights
    set inv_n_y 1.9
    set inv_p_y 9.0
    set switch_n_y 29.2
    set switch_p_y 37.93

    # track heights
    set ext_track0 3.6
    set inv2_in_y 5.1
    set vdd_strap_y 10.75
    set sel_b_jog_y 11.6
    set sel_jog_y 12.6
    set vss_strap_y 27.44
    set gate_n_y 30.75
    set gate_p_y 34.85
    set track(BEN) 31.8
    set track(VREFN) 32.8
    set track(BEP) 33.8
    set track(T1) 36.6
    set track(MID) 37.6
    set track(T3) 38.6
    set track(VREFP) 39.6

    # rails
    rect metal1 0 0 $width 1.0
    rect metal2 0 0 $width 1.0
    rect metal1 0 [expr {$height - 1.0}] $width $height
    rect metal2 0 [expr {$height - 1.0}] $width $height
    for {set x 0.6} {$x < $width - 0.4} {set x [expr {$x + 1.5}]} {
        via1 $x 0.5
        via1 $x [expr {$height - 0.5}]
    }

    # reference string
    set bar_pitch 0.83
    set bar0 1.8
    set string_y 20.68
    place tap_string xstring [expr {$bar0 + 8.5 * $bar_pitch}] $string_y
    for {set i 0} {$i < 18} {incr i} {
        set bar($i) [expr {$bar0 + $i * $bar_pitch}]
    }
    set head_top(lo) [expr {$string_y + 16.945}]
    set head_top(hi) [expr {$string_y + 19.05}]
    set head_bottom(lo) [expr {$string_y - 19.05}]
    set head_bottom(hi) [expr {$string_y - 16.945}]

    # string jumpers
    for {set i 1} {$i < 16} {incr i 2} {
        set j [expr {$i + 1}]
        rect metal1 [expr {$bar($i) - 0.125}] $head_bottom(lo) [expr {$bar($j) + 0.125}] $head_bottom(hi)
    }
    for {set i 2} {$i < 15} {incr i 2} {
        set j [expr {$i + 1}]
        rect metal1 [expr {$bar($i) - 0.125}] $head_top(lo) [expr {$bar($j) + 0.125}] $head_top(hi)
    }

    # dummies tied to VSSA at both ends
    set dummy_y 38.68
    foreach i {0 17} {
        vwire metal1 $bar($i) 0.5 $head_bottom(lo) 0.25
    }
    rect metal1 0.42 [expr {$dummy_y - 0.16}] [expr {$bar(0) + 0.125}] [expr {$dummy_y + 0.16}]
    via1 0.55 $dummy_y
    vwire metal2 0.55 0.5 [expr {$dummy_y + 0.16}] 0.26
    rect metal1 [expr {$bar(17) - 0.125}] [expr {$dummy_y - 0.16}] [expr {$vss_riser + 0.13}] [expr {$dummy_y + 0.16}]
    via1 $vss_riser $dummy_y
    vwire metal2 $vss_riser 0.5 [expr {$dummy_y + 0.16}] 0.5

    # string taps
    set tap_x(VREFP) [expr {$bar(1) - 0.415}]
    set tap_x(T3) [expr {$bar(4) + 0.415}]
    set tap_x(MID) [expr {$bar(8) + 0.415}]
    set tap_x(T1) [expr {$bar(12) + 0.415}]
    set tap_x(VREFN) [expr {$bar(16) + 0.415}]
    foreach net {VREFP T3 MID T1 VREFN} {
        set y $track($net)
        set via_y [expr {min(max($y, 37.95), 39.4)}]
        via1 $tap_x($net) $via_y
        vwire metal2 $tap_x($net) [expr {min($y, $via_y) - 0.19}] [expr {max($y, $via_y) + 0.19}] 0.26
        via2 $tap_x($net) $y
    }
    rect metal1 [expr {$tap_x(VREFP) - 0.13}] 39.24 [expr {$bar(1) + 0.1}] 39.56
    rect metal1 [expr {$bar(16) - 0.1}] 37.79 [expr {$tap_x(VREFN) + 0.13}] 38.11

    # supply straps and their risers
    hwire metal1 $vdd_strap_y [expr {$vdd_riser - 0.25}] [expr {$width - 0.2}] 0.5
    vwire metal2 $vdd_riser $vdd_strap_y $height 0.5
    via1 $vdd_riser $vdd_strap_y
    rect metal1 [expr {$vss_riser - 0.25}] 27.2 [expr {$width - 0.2}] 27.685
    via1 $vss_riser $vss_strap_y

    # slices: the reference switches with select 0, then one pair of
    # transmission gates for each of selects 1 to 3
    set tap_of(p1) T3
    set tap_of(n1) T1
    set tap_of(p2) MID
    set tap_of(n2) MID
    set tap_of(p3) T1
    set tap_of(n3) T3
    for {set s 0} {$s < 4} {incr s} {
        set xa [expr {$first_column + 2 * $s * $pitch}]
        set xb [expr {$xa + $pitch}]
        set gap_b [expr {$xa + $pitch / 2.0}]
        set gap_sel [expr {$xb + $pitch / 2.0}]

        # select driver
        place tap_inv_n xd${s}n1 $xa $inv_n_y
        place tap_inv_p xd${s}p1 $xa $inv_p_y
        place tap_inv_n xd${s}n2 $xb $inv_n_y
        place tap_inv_p xd${s}p2 $xb $inv_p_y
        foreach x [list $xa $xb] {
            rect metal1 [expr {$x - 0.335}] 0.9 [expr {$x - 0.105}] [expr {$inv_n_y - 0.6}]
            rect metal1 [expr {$x - 0.335}] [expr {$inv_p_y + 1.1}] [expr {$x - 0.105}] [expr {$inv_p_y + 1.6}]
            rect metal1 [expr {$x - 0.145}] [expr {$inv_n_y + 0.505}] [expr {$x + 0.145}] [expr {$inv_p_y - 1.025}]
            via1 [expr {$x + 0.22}] [expr {$inv_n_y - 0.155}]
            via1 [expr {$x + 0.22}] [expr {$inv_p_y + 0.18}]
        }
        set ext_y [expr {$ext_track0 + $s}]
        rect metal1 [expr {$xa - 1.13}] [expr {$ext_y - 0.16}] $xa [expr {$ext_y + 0.16}]
        via1 [expr {$xa - 1.0}] $ext_y
        via2 [expr {$xa - 1.0}] $ext_y
        hwire metal3 $ext_y [expr {$xa - 1.25}] $width 0.5
        rect metal1 [expr {$xb - 1.13}] [expr {$inv2_in_y - 0.16}] $xb [expr {$inv2_in_y + 0.16}]
        via1 [expr {$xb - 1.0}] $inv2_in_y
        hwire metal2 $inv2_in_y [expr {$xa + 0.09}] [expr {$xb - 0.87}] 0.26

        # select risers to the gate jogs
        vwire metal2 [expr {$xa + 0.22}] [expr {$inv_n_y - 0.315}] [expr {$sel_b_jog_y + 0.13}] 0.26
        hwire metal2 $sel_b_jog_y [expr {$xa + 0.09}] [expr {$gap_b + 0.13}] 0.26
        vwire metal2 $gap_b [expr {$sel_b_jog_y - 0.13}] [expr {$gate_p_y + 0.16}] 0.26
        via1 $gap_b $gate_p_y
        vwire metal2 [expr {$xb + 0.22}] [expr {$inv_n_y - 0.315}] [expr {$sel_jog_y + 0.13}] 0.26
        hwire metal2 $sel_jog_y [expr {$xb + 0.09}] [expr {$gap_sel + 0.13}] 0.26
        vwire metal2 $gap_sel [expr {$sel_jog_y - 0.13}] [expr {$gate_n_y + 0.16}] 0.26
        via1 $gap_sel $gate_n_y

        if {$s == 0} {
            # reference switches
            place tap_ref_p xmref_p $xa $switch_p_y
            place tap_ref_n xmref_n $xb $switch_n_y
            rect metal1 [expr {$xa - 0.155}] [expr {$gate_p_y - 0.15}] [expr {$gap_b + 0.13}] [expr {$gate_p_y + 0.15}]
            rect metal1 [expr {$xa - 0.155}] [expr {$gate_p_y - 0.15}] [expr {$xa + 0.155}] [expr {$switch_p_y - 2.025}]
            rect metal1 [expr {$xb - 0.155}] [expr {$gate_n_y - 0.15}] [expr {$gap_sel + 0.13}] [expr {$gate_n_y + 0.15}]
            rect metal1 [expr {$xb - 0.155}] [expr {$switch_n_y + 1.005}] [expr {$xb + 0.155}] [expr {$gate_n_y + 0.15}]
            set p_via [expr {$switch_p_y + 0.18}]
            set n_via [expr {$switch_n_y - 0.155}]
            via1 [expr {$xa - 0.22}] $p_via
            vwire metal2 [expr {$xa - 0.22}] [expr {$p_via - 0.16}] [expr {$track(VREFP) + 0.19}] 0.26
            via2 [expr {$xa - 0.22}] $track(VREFP)
            via1 [expr {$xa + 0.22}] $p_via
            vwire metal2 [expr {$xa + 0.22}] [expr {$track(BEP) - 0.19}] [expr {$p_via + 0.16}] 0.26
            via2 [expr {$xa + 0.22}] $track(BEP)
            via1 [expr {$xb - 0.22}] $n_via
            vwire metal2 [expr {$xb - 0.22}] [expr {$n_via - 0.16}] [expr {$track(VREFN) + 0.19}] 0.26
            via2 [expr {$xb - 0.22}] $track(VREFN)
            via1 [expr {$xb + 0.22}] $n_via
            vwire metal2 [expr {$xb + 0.22}] [expr {$n_via - 0.16}] [expr {$track(BEN) + 0.19}] 0.26
            via2 [expr {$xb + 0.22}] $track(BEN)
            continue
        }

        # transmission gates, tap on the left diffusion, bus on the right
        rect metal1 [expr {$xa - 0.155}] [expr {$gate_n_y - 0.15}] [expr {$gap_sel + 0.13}] [expr {$gate_n_y + 0.15}]
        rect metal1 [expr {$xa - 0.155}] [expr {$gate_p_y - 0.15}] [expr {$xb + 0.155}] [expr {$gate_p_y + 0.15}]
        foreach side {p n} x [list $xa $xb] bus {BEP BEN} {
            place tap_switch_n xs${side}${s}n $x $switch_n_y
            place tap_switch_p xs${side}${s}p $x $switch_p_y
            rect metal1 [expr {$x - 0.155}] [expr {$switch_n_y + 1.005}] [expr {$x + 0.155}] [expr {$gate_n_y + 0.15}]
            rect metal1 [expr {$x - 0.155}] [expr {$gate_p_y - 0.15}] [expr {$x + 0.155}] [expr {$switch_p_y - 2.025}]
            set n_via [expr {$switch_n_y - 0.155}]
            set p_via [expr {$switch_p_y + 0.18}]
            set tap $tap_of($side$s)
            foreach dx {-0.32 0.32} {
                via1 [expr {$x + $dx}] $n_via
                via1 [expr {$x + $dx}] $p_via
            }
            vwire metal2 [expr {$x - 0.32}] [expr {$n_via - 0.16}] [expr {max($p_via + 0.16, $track($tap) + 0.19)}] 0.26
            via2 [expr {$x - 0.32}] $track($tap)
            vwire metal2 [expr {$x + 0.32}] [expr {$n_via - 0.16}] [expr {$p_via + 0.16}] 0.26
            via2 [expr {$x + 0.32}] $track($bus)
        }
    }

    # horizontal buses
    foreach net {VREFP T3 MID T1 VREFN} {
        hwire metal3 $track($net) [expr {$tap_x($net) - 0.25}] $width 0.5
    }
    foreach net {BEP BEN} {
        hwire metal3 $track($net) [expr {$first_column - 0.6}] $width 0.5
    }

    # ports, in the order of the subcircuit
    set edge [expr {$width - 0.6}]
    set index 1
    foreach net {EXT3 EXT2 EXT1 EXT0} s {3 2 1 0} {
        set y [expr {$ext_track0 + $s}]
        pin $net $index metal3 $edge [expr {$y - 0.25}] $width [expr {$y + 0.25}]
        incr index
    }
    foreach net {BEP BEN T1 MID T3 VREFP VREFN} {
        pin $net $index metal3 $edge [expr {$track($net) - 0.25}] $width [expr {$track($net) + 0.25}]
        incr index
    }
    pin VDDA $index metal1 0 [expr {$height - 1.0}] $width $height
    incr index
    pin VSSA $index metal1 0 0 $width 1.0

    select clear
    foreach cell $cells {
        load $cell
        save $cell
    }
    load revtap_core_taps
    save revtap_core_taps
}

}

revtap_taps::build
