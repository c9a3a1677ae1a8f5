# run from build/layout/revtap_sampler under the PDK's magicrc, as make layout_sampler does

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

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set nch sky130_fd_pr__nfet_01v8
set pch sky130_fd_pr__pfet_01v8
set switch_fingers 4
device switch_n $nlvt 4 0.35 1
device switch_p $plvt 4 0.35 $switch_fingers
device well_n $nlvt 1 0.35 2
device well_p $plvt 1 0.35 2
device rail_n $nch 1 0.5 1
device rail_p $pch 1 0.5 1
device select_n $nch 0.42 0.15 1
device select_p $pch 0.84 0.15 1
device nand_n $nch 1.68 0.15 1
device nand_p $pch 1.68 0.15 1
device buffer_n $nch 0.84 0.15 1
device gate_n_n $nch 0.42 2 1
device gate_n_p $pch 1 2 1
device gate_p_n $nch 0.42 1.5 1
device gate_p_p $pch 1 1.5 1

cellname create revtap_sampler
load revtap_sampler

# rows and tracks, relative to a band's base
set band_height 17.0
set diff_bottom 5.7
set down_track {GN 4.6 GP 3.9 SAMPLE 3.2 EN 2.5 SAMPLEB_IN 1.8 SAMPLED_IN 1.1 PGA_EN 0.4}
set up_track {TOP 12.0 SAMPLEB 12.0 IN 12.7 SAMPLED 12.7 BN 13.4 GN_OUT 13.4 BP 14.1 GP_OUT 14.1
    PGA_EN_B 14.8 VSSA 15.5 VDDA 16.2}
set height [expr {2 * $band_height}]

# nets of each band's tracks, collected and drawn at the end
proc connect {key y x} {
    global track
    lappend track($key) $x
    set track($key,y) $y
}

# the generator centres a device on its diffusion and gate pad together, so the diffusion's
# bottom sits this far from the cell's origin
proc place {cell name x base} {
    global diff_bottom size
    lassign $size($cell) kind w l nf
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    box position [um $x] [um [expr {$base + $diff_bottom + $w / 2.0 - $shift}]]
    getcell $cell child 0 0
    identify $name
}

# a device's terminals: stripes numbered from the left, gates joined by one bar
proc stripe_x {cell x k} {
    global size
    lassign $size($cell) kind w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc stripe_up {band net cell x k base} {
    global diff_bottom size up_track
    lassign $size($cell) kind w l nf
    set sx [stripe_x $cell $x $k]
    set y [expr {$base + [dict get $up_track [lindex [split $net :] 0]]}]
    rect metal1 [expr {$sx - 0.115}] [expr {$base + $diff_bottom + $w - 0.1}] [expr {$sx + 0.115}] $y
    via1 $sx $y
    connect $band:$net $y $sx
}

proc gate_down {band net cell x base} {
    global diff_bottom size down_track
    lassign $size($cell) kind w l nf
    set pitch [expr {$l + 0.29}]
    set top [expr {$base + $diff_bottom - ($kind eq "n" ? 0.16 : 0.205)}]
    set bottom [expr {$top - 0.23}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    rect metal1 [expr {$first - 0.155}] $bottom [expr {$last + 0.155}] $top
    set y [expr {$base + [dict get $down_track [lindex [split $net :] 0]]}]
    rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $y
    via1 $x $y
    connect $band:$net $y $x
}

# body tap with its stub to an upper track
proc tap {band net type x base} {
    global diff_bottom up_track
    set y0 [expr {$base + $diff_bottom + 0.3}]
    rect ${type}diff [expr {$x - 0.205}] [expr {$y0 - 0.205}] [expr {$x + 0.205}] [expr {$y0 + 0.205}]
    rect ${type}diffcont [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y0 - 0.17}] [expr {$x + 0.085}] [expr {$y0 + 0.17}]
    rect viali [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.085}]
    set y [expr {$base + [dict get $up_track [lindex [split $net :] 0]]}]
    rect metal1 [expr {$x - 0.115}] [expr {$y0 - 0.145}] [expr {$x + 0.115}] $y
    via1 $x $y
    connect $band:$net $y $x
}

# metal3 riser between two tracks
proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via2 $x $y1
    via2 $x $y2
}

# one side of a pair, drawn outward from the axis: x = inner + dir * u
# The n-well ring of the deep n-well is tied to VDDA, which stays above the switched p-well
# (VSSA up to the input) and above the substrate, so neither junction of the ring can conduct.
# Tying it to the side's own PMOS well would also hold, but would hang the deep n-well's
# substrate capacitance on the small well switches.
proc half {band side inner dir base} {
    set at [list apply {{inner dir u} {expr {$inner + $dir * $u}}} $inner $dir]
    set in IN:$side
    set top TOP:$side
    set bn BN:$side
    set bp BP:$side

    # VDDA well pull-up
    set x [{*}$at 0.9]
    place rail_p ${band}_pullup_$side $x $base
    stripe_up $band VDDA rail_p $x [expr {$dir > 0 ? 0 : 1}] $base
    stripe_up $band $bp rail_p $x [expr {$dir > 0 ? 1 : 0}] $base
    gate_down $band GN rail_p $x $base
    tap $band VDDA nsub [{*}$at 2.2] $base
    rect nwell [{*}$at 0] [expr {$base + 5.1}] [{*}$at 2.6] [expr {$base + 7.1}]

    # switched PMOS well
    tap $band $bp nsub [{*}$at 4.3] $base
    set x [{*}$at 5.7]
    place well_p ${band}_well_p_$side $x $base
    stripe_up $band $bn well_p $x [expr {$dir > 0 ? 0 : 2}] $base
    stripe_up $band $in well_p $x 1 $base
    stripe_up $band $bp well_p $x [expr {$dir > 0 ? 2 : 0}] $base
    gate_down $band GP well_p $x $base
    set x [{*}$at 8.2]
    place switch_p ${band}_switch_p_$side $x $base
    for {set k 0} {$k <= $::switch_fingers} {incr k} {
        stripe_up $band [expr {$k % 2 ? $top : $in}] switch_p $x $k $base
    }
    gate_down $band GP switch_p $x $base
    rect nwell [{*}$at 3.9] [expr {$base + 5.1}] [{*}$at 10.0] [expr {$base + 10.1}]

    # VSSA well pull-down
    set x [{*}$at 12.0]
    place rail_n ${band}_pulldown_$side $x $base
    stripe_up $band $bn rail_n $x [expr {$dir > 0 ? 0 : 1}] $base
    stripe_up $band VSSA rail_n $x [expr {$dir > 0 ? 1 : 0}] $base
    gate_down $band GP rail_n $x $base
    tap $band VSSA psub [{*}$at 13.2] $base

    # isolated p-well: deep n-well with its ring
    tap $band $bn psub [{*}$at 16.5] $base
    set x [{*}$at 17.9]
    place well_n ${band}_well_n_$side $x $base
    stripe_up $band $bn well_n $x [expr {$dir > 0 ? 0 : 2}] $base
    stripe_up $band $in well_n $x 1 $base
    stripe_up $band $bp well_n $x [expr {$dir > 0 ? 2 : 0}] $base
    gate_down $band GN well_n $x $base
    set x [{*}$at 19.7]
    place switch_n ${band}_switch_n_$side $x $base
    stripe_up $band $in switch_n $x [expr {$dir > 0 ? 0 : 1}] $base
    stripe_up $band $top switch_n $x [expr {$dir > 0 ? 1 : 0}] $base
    gate_down $band GN switch_n $x $base
    set y1 [expr {$base + 4.25}]
    set y2 [expr {$base + 11.15}]
    box values [um [expr {min([{*}$at 14.6], [{*}$at 21.6])}]] [um $y1] \
        [um [expr {max([{*}$at 14.6], [{*}$at 21.6])}]] [um $y2]
    sky130::deep_nwell_draw
    set x [{*}$at 21.2]
    set y [expr {$y2 + 0.03}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set vdda [expr {$base + [dict get $::up_track VDDA]}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] $vdda
    via1 $x $vdda
    connect $band:VDDA $vdda $x
    connect $band:$in [expr {$base + [dict get $::up_track IN]}] [{*}$at 23.8]
}

# gate drivers between the halves, NMOS left of the axis and PMOS right of it
# EN is PGA_EN_B in the direct band and PGA_EN in the PGA band.
set center {
    tap VSSA psub
    select_n select_n VSSA PGA_EN_B PGA_EN
    nand_n nand_a1 SAMPLEB STACK SAMPLE
    nand_n nand_a3 STACK VSSA EN
    buffer_n buffer_b1 VSSA SAMPLED SAMPLEB_IN
    gate_n_n driver_n1 VSSA GN_OUT SAMPLEB_IN
    gate_p_n driver_p1 VSSA GP_OUT SAMPLED_IN
    gap - -
    gate_p_p driver_p2 GP_OUT VDDA SAMPLED_IN
    gate_n_p driver_n2 GN_OUT VDDA SAMPLEB_IN
    nand_p buffer_b2 SAMPLED VDDA SAMPLEB_IN
    nand_p nand_a4 SAMPLEB VDDA EN
    nand_p nand_a2 VDDA SAMPLEB SAMPLE
    select_p select_p VDDA PGA_EN_B PGA_EN
    tap VDDA nsub
}

# x of every center item, the row centred on the axis
set cursor 0.0
set positions {}
set last_kind tap
foreach line [split [string trim $center] "\n"] {
    set line [string trim $line]
    set cell [lindex $line 0]
    if {$cell eq "gap"} {
        set cursor [expr {$cursor + 0.4}]
        lappend positions {}
        continue
    }
    if {$cell eq "tap"} {
        set half_width 0.205
    } else {
        lassign $size($cell) kind w l nf
        set half_width [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
    }
    set spacing [expr {$cell eq "tap" || $last_kind eq "tap" ? 0.6 : 0.8}]
    if {$cursor > 0} {
        set cursor [expr {$cursor + $spacing}]
    }
    lappend positions [expr {$cursor + $half_width}]
    set cursor [expr {$cursor + 2 * $half_width}]
    set last_kind [expr {$cell eq "tap" ? "tap" : "device"}]
}
set center_width $cursor
set inner [expr {$center_width / 2.0 + 1.4}]

# center risers
set riser_x {PGA_EN -2.8 SAMPLE -2.0 SAMPLEB -1.2 SAMPLED -0.4 GN 0.4 GP 1.2 PGA_EN_B 2.0}

proc band {band base} {
    global center positions center_width riser_x up_track down_track inner
    set nwell_left {}
    foreach line [split [string trim $center] "\n"] x $positions {
        set line [string trim $line]
        lassign $line cell name left right gate
        if {$cell eq "gap"} {
            continue
        }
        set x [expr {$x - $center_width / 2.0}]
        if {$cell eq "tap"} {
            tap $band $name $left $x $base
            continue
        }
        if {[string match select_* $cell] && $band ne "direct"} {
            continue
        }
        lassign $::size($cell) kind w l nf
        if {$kind eq "p" && $nwell_left eq ""} {
            set nwell_left [expr {$x - $l / 2.0 - 0.29 - 0.75}]
        }
        place $cell ${band}_$name $x $base
        foreach net [list $left $right] k {0 1} {
            if {$net ne "STACK"} {
                stripe_up $band $net $cell $x $k $base
            }
        }
        gate_down $band $gate $cell $x $base
        if {$name eq "nand_a1"} {
            set stack_left [stripe_x $cell $x 1]
        }
        if {$name eq "nand_a3"} {
            set stack_right [stripe_x $cell $x 0]
        }
    }
    global diff_bottom
    set y [expr {$base + $diff_bottom + 1.68 + 0.3}]
    rect metal1 [expr {$stack_left - 0.115}] [expr {$y - 0.4}] [expr {$stack_left + 0.115}] [expr {$y + 0.115}]
    rect metal1 [expr {$stack_right - 0.115}] [expr {$y - 0.4}] [expr {$stack_right + 0.115}] [expr {$y + 0.115}]
    rect metal1 [expr {$stack_left - 0.115}] [expr {$y - 0.115}] [expr {$stack_right + 0.115}] [expr {$y + 0.115}]
    # the N side's pull-up shares this VDDA well
    rect nwell $nwell_left [expr {$base + 4.9}] $inner [expr {$base + 7.9}]

    # up tracks to the gate tracks below
    set links {SAMPLEB SAMPLEB SAMPLEB_IN SAMPLED SAMPLED SAMPLED_IN GN GN_OUT GN GP GP_OUT GP}
    if {$band eq "direct"} {
        lappend links PGA_EN_B PGA_EN_B EN
    }
    foreach {riser up down} $links {
        set x [dict get $riser_x $riser]
        set y1 [expr {$base + [dict get $down_track $down]}]
        set y2 [expr {$base + [dict get $up_track $up]}]
        riser $x $y1 $y2
        connect $band:$down $y1 $x
        connect $band:$up $y2 $x
    }

    half $band P [expr {-$inner}] -1 $base
    half $band N $inner 1 $base
}

band direct 0
band pga $band_height

# risers between the bands, each extended to its pin where it has one
set pga_base $band_height
foreach {riser down_direct down_pga} {SAMPLE SAMPLE SAMPLE PGA_EN PGA_EN EN} {
    set x [dict get $riser_x $riser]
    set y1 [dict get $down_track $down_direct]
    set y2 [expr {$pga_base + [dict get $down_track $down_pga]}]
    riser $x $y1 $y2
    connect direct:$down_direct $y1 $x
    connect pga:$down_pga $y2 $x
    rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y1
    set pin($riser) [list metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5]
}
foreach side {P N} dir {-1 1} {
    foreach {net u} {TOP 14.0 VSSA 22.4 VDDA 23.1} {
        set key [expr {$net eq "TOP" ? "TOP:$side" : $net}]
        set x [expr {$dir * ($inner + $u)}]
        set y1 [dict get $up_track $net]
        set y2 [expr {$pga_base + $y1}]
        riser $x $y1 $y2
        connect direct:$key $y1 $x
        connect pga:$key $y2 $x
        if {$net eq "TOP"} {
            rect metal3 [expr {$x - 0.15}] $y2 [expr {$x + 0.15}] $height
            set pin(TOP$side) [list metal3 [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height]
        }
    }
    foreach band {direct pga} base [list 0 $pga_base] name [list VIN$side PGA$side] {
        set x [expr {$dir * ($inner + 23.8)}]
        set y [expr {$base + [dict get $up_track IN]}]
        set pin($name) [list metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
    }
}
foreach {net u} {VDDA 23.1 VSSA 22.4} {
    set x [expr {$inner + $u}]
    set y [expr {$pga_base + [dict get $up_track $net]}]
    set pin($net) [list metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
}

# tracks on metal2
foreach key [array names track] {
    if {[string match *,y $key]} {
        continue
    }
    set xs [lsort -real $track($key)]
    set y $track($key,y)
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# ports in the schematic's order
set index 1
foreach name {VINP VINN PGAP PGAN TOPP TOPN SAMPLE PGA_EN VDDA VSSA} {
    lassign $pin($name) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
    incr index
}

save revtap_sampler
gds write revtap_sampler.gds
quit -noprompt
