# run from build/layout/revtap_drivers under the PDK's magicrc, as make layout_drivers does

drc off
snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a box of half sizes dx, dy about a point
proc pad {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# cuts with the enclosures the rules ask for, met1 to met2 and met2 to met3
proc via1 {x y} {
    foreach {layer dx dy} {metal1 0.13 0.16 metal2 0.13 0.16 via1 0.13 0.13} {
        pad $layer $x $y $dx $dy
    }
}

proc via2 {x y} {
    foreach {layer dx dy} {metal2 0.14 0.19 metal3 0.165 0.165 via2 0.14 0.14} {
        pad $layer $x $y $dx $dy
    }
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# n-tap strip with contacts every half micron, met1 on top
proc ntap {x1 x2 y} {
    rect nsubdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        rect nsubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# device cells, gates facing the channel between the rows, guard rings strapped toward the rails
array set device_w {}
array set device_l {}
proc device {cell generator w l} {
    global device_w device_l
    set params [sky130::${generator}_defaults]
    dict set params w $w
    dict set params l $l
    if {[string match *nfet* $generator]} {
        foreach {key value} {topc 1 botc 0 viagb 100 viagt 0} {dict set params $key $value}
    } else {
        foreach {key value} {topc 0 botc 1 viagb 0 viagt 100} {dict set params $key $value}
    }
    set generated [magic::gencell_makecell sky130::$generator {*}$params]
    cellname rename $generated $cell
    set device_w($cell) $w
    set device_l($cell) $l
}

# an nmos by the centre and top of its diffusion, a pmos by the centre and bottom
# The generator centres diffusion and gate contact together, so the cell origin sits off the
# diffusion's centre by the half contact (0.155 um on an nmos, 0.18 um on a pmos).
proc place_n {cell name x top} {
    global device_w
    set y [expr {$top - $device_w($cell) / 2.0 + 0.155}]
    box position [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

proc place_p {cell name x bottom} {
    global device_w
    set y [expr {$bottom + $device_w($cell) / 2.0 - 0.18}]
    box position [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

proc strip_dx {cell} {
    global device_l
    return [expr {$device_l($cell) / 2.0 + 0.145}]
}

# via1 ladder up a source or drain strip, met2 over it
proc ladder {x bottom top} {
    set count [expr {max(1, int(($top - $bottom - 0.1) / 0.6) + 1)}]
    set step [expr {$count > 1 ? ($top - $bottom - 0.42) / ($count - 1) : 0}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$count > 1 ? $bottom + 0.21 + $i * $step : ($bottom + $top) / 2.0}]
        via1 $x [format %.3f [expr {round($y * 200) / 200.0}]]
    }
    set half [expr {max(0.16, ($top - $bottom) / 2.0 - 0.05)}]
    vwire metal1 $x [expr {($bottom + $top) / 2.0 - $half}] [expr {($bottom + $top) / 2.0 + $half}] 0.26
    vwire metal2 $x [expr {($bottom + $top) / 2.0 - $half}] [expr {($bottom + $top) / 2.0 + $half}] 0.26
}

load revtap_drivers
box values -1000um -1000um 1000um 1000um
select area
delete

# floor plan
set slice 7.8
set pitch 2.6
set n_top 4.6
set p_bottom 10.6
set rail_vssa {0 0.8}
set rail_vdda {19.6 20.4}
set height 20.4
set vrefn_y [expr {$n_top - 0.21}]
set vrefp_y [expr {$p_bottom + 0.21}]
set dac_jog 6.0
set invert_jog 7.0
set n_gate_top [expr {$n_top + 0.39}]
set p_gate_bottom [expr {$p_bottom - 0.435}]

# channel tracks of the bank decode, met3
set track(down) 5.7
set track(up) 6.35
set track(mid_off) 7.0
set track(up_b) 7.65
set track(down_b) 8.3
set track(mid_on) 8.95
set track(well_p) 1.6
set track(BTP2) 15.0
set track(BTP4) 15.65
set track(BTN2) 16.3
set track(BTN4) 16.95
set track(well_n) 17.6

# driver device sizes, bit 7 to 0: P and N drivers' pmos and nmos, inverter's pmos and nmos
set sizes {
    7 8 2 2 1
    6 4 1 1 0.5
    5 2 0.5 0.42 0.42
    4 1 0.42 0.42 0.42
    3 0.5 0.42 0.42 0.42
    2 0.42 0.42 0.42 0.42
    1 0.42 0.42 0.42 0.42
    0 0.42 0.42 0.42 0.42
}
foreach {bit wp wn wip win} $sizes {
    device drive${bit}_p sky130_fd_pr__pfet_01v8 $wp 0.15
    device drive${bit}_n sky130_fd_pr__nfet_01v8 $wn 0.15
    device invert${bit}_p sky130_fd_pr__pfet_01v8 $wip 0.15
    device invert${bit}_n sky130_fd_pr__nfet_01v8 $win 0.15
}
device logic_p sky130_fd_pr__pfet_01v8 0.84 0.15
device logic_n sky130_fd_pr__nfet_01v8 0.42 0.15
device nand_n sky130_fd_pr__nfet_01v8 0.84 0.15
device on_p sky130_fd_pr__pfet_01v8 1 0.15
device on_n sky130_fd_pr__nfet_01v8 0.5 0.15
device well_hvt sky130_fd_pr__pfet_01v8_hvt 0.42 0.15
device mid_n sky130_fd_pr__nfet_01v8_lvt 1 0.35
device mid_p sky130_fd_pr__pfet_01v8_lvt 1 0.35
device well_lvt_n sky130_fd_pr__nfet_01v8_lvt 0.42 0.35
device well_lvt_p sky130_fd_pr__pfet_01v8_lvt 0.42 0.35
load revtap_drivers
box values 0 0 0 0

# one column: nmos below, pmos above, sources on the left strips, drains on the right
# A source on any net but a reference or a rail is left for the caller to wire.
proc column {name x ncell pcell nsource psource} {
    global n_top p_bottom vrefn_y vrefp_y device_w rail_vssa rail_vdda
    place_n $ncell x${name}n $x $n_top
    place_p $pcell x${name}p $x $p_bottom
    set wn $device_w($ncell)
    set wp $device_w($pcell)
    set n_bottom [expr {$n_top - $wn}]
    set p_top [expr {$p_bottom + $wp}]

    # guard rings to the rails
    vwire metal1 $x [lindex $rail_vssa 1] [expr {$n_bottom - 0.4}] 0.4
    vwire metal1 $x [expr {$p_top + 0.4}] [lindex $rail_vdda 0] 0.4

    set ns [expr {$x - [strip_dx $ncell]}]
    set ps [expr {$x - [strip_dx $pcell]}]
    switch $nsource {
        VREFN {
            ladder $ns $n_bottom $n_top
            via2 $ns $vrefn_y
        }
        VSSA {
            rect metal1 [expr {$ns - 0.115}] [expr {$n_bottom - 0.4}] [expr {$ns + 0.115}] $n_bottom
        }
    }
    switch $psource {
        VREFP {
            ladder $ps $p_bottom $p_top
            via2 $ps $vrefp_y
        }
        VDDA {
            rect metal1 [expr {$ps - 0.115}] $p_top [expr {$ps + 0.115}] [expr {$p_top + 0.4}]
        }
    }
}

# gate riser joining both gates, and the shared drain ladder
proc common_gate {x} {
    global n_gate_top p_gate_bottom
    rect metal1 [expr {$x - 0.145}] [expr {$n_gate_top - 0.2}] [expr {$x + 0.145}] [expr {$p_gate_bottom + 0.2}]
}

proc common_drain {x ncell pcell top} {
    global n_top p_bottom device_w
    set xd [expr {$x + [strip_dx $ncell]}]
    ladder $xd [expr {$n_top - $device_w($ncell)}] $n_top
    ladder $xd $p_bottom [expr {$p_bottom + $device_w($pcell)}]
    vwire metal2 $xd [expr {$n_top - $device_w($ncell) + 0.05}] $top 0.26
    return $xd
}

# gate from a channel track through a stack left of the column
proc gate_from_track {x y} {
    stack [expr {$x - 0.6}] $y
    rect metal1 [expr {$x - 0.73}] [expr {$y - 0.15}] [expr {$x + 0.145}] [expr {$y + 0.15}]
}

# driver slices, bit 7 at the left: inverter, then the P and N drivers side by side
foreach {bit wp wn wip win} $sizes {
    set xi [expr {(7 - $bit) * $slice + 1.4}]
    set xp [expr {$xi + $pitch}]
    set xn [expr {$xp + $pitch}]

    column i$bit $xi invert${bit}_n invert${bit}_p VSSA VDDA
    column p$bit $xp drive${bit}_n drive${bit}_p VREFN VREFP
    column n$bit $xn drive${bit}_n drive${bit}_p VREFN VREFP
    foreach x [list $xi $xp $xn] {
        common_gate $x
    }
    set inverter_drain [common_drain $xi invert${bit}_n invert${bit}_p [expr {$p_bottom + $wip}]]
    set out_p($bit) [common_drain $xp drive${bit}_n drive${bit}_p $height]
    set out_n($bit) [common_drain $xn drive${bit}_n drive${bit}_p $height]

    # DAC input up from the logic side, onto the inverter's and the P driver's gates
    set dac_x($bit) [expr {$xi - 0.7}]
    vwire metal2 $dac_x($bit) 0 [expr {$dac_jog + 0.16}] 0.26
    via1 $dac_x($bit) $dac_jog
    rect metal1 [expr {$dac_x($bit) - 0.13}] [expr {$dac_jog - 0.15}] [expr {$xp + 0.145}] [expr {$dac_jog + 0.15}]

    # inverter output over the P driver on met3, down onto the N driver's gate
    hwire metal2 $invert_jog [expr {$inverter_drain - 0.13}] [expr {$xi + 0.89}] 0.38
    via2 [expr {$xi + 0.75}] $invert_jog
    hwire metal3 $invert_jog [expr {$xi + 0.75}] [expr {$xn - 0.6}] 0.33
    gate_from_track $xn $invert_jog
}
set drivers_right [expr {8 * $slice}]

# bank decode and reference switches
set bank_x [expr {$drivers_right + 1.4}]
proc bank_column {k} {
    global bank_x pitch
    return [expr {$bank_x + $k * $pitch}]
}

# inverters on BANK_UP and BANK_DN, then up and down
foreach {k input output ncell pcell} {
    0 BANK_UP up_b logic_n logic_p
    1 up_b up logic_n logic_p
    2 BANK_DN down_b logic_n logic_p
    3 down_b down logic_n logic_p
    6 mid_off mid_on on_n on_p
} {
    set x [bank_column $k]
    column b$k $x $ncell $pcell VSSA VDDA
    common_gate $x
    set top [expr {$p_bottom + $device_w($pcell)}]
    set xd [common_drain $x $ncell $pcell $top]
    via2 $xd $track($output)
    if {[string match BANK_* $input]} {
        set pin_x($input) [expr {$x - 0.7}]
        vwire metal2 $pin_x($input) 0 [expr {$dac_jog + 0.16}] 0.26
        via1 $pin_x($input) $dac_jog
        rect metal1 [expr {$pin_x($input) - 0.13}] [expr {$dac_jog - 0.15}] [expr {$x + 0.145}] [expr {$dac_jog + 0.15}]
    } else {
        gate_from_track $x $track($input)
    }
}

# nand of up_b and down_b into mid_off, its nmos stack joined across the two columns
set x4 [bank_column 4]
set x5 [bank_column 5]
column b4 $x4 nand_n logic_p VSSA VDDA
column b5 $x5 nand_n logic_p none VDDA
foreach x [list $x4 $x5] input {down_b up_b} {
    common_gate $x
    gate_from_track $x $track($input)
}
set xd [expr {$x4 + [strip_dx logic_p]}]
ladder $xd $p_bottom [expr {$p_bottom + 0.84}]
vwire metal2 $xd [expr {$track(mid_off) - 0.19}] [expr {$p_bottom + 0.79}] 0.26
via2 $xd $track(mid_off)
set xd [common_drain $x5 nand_n logic_p [expr {$p_bottom + 0.84}]]
via2 $xd $track(mid_off)
rect metal1 [expr {$x4 + 0.105}] [expr {$n_top - 0.6}] [expr {$x5 - 0.105}] [expr {$n_top - 0.3}]

# plates to the references, gates split
foreach {k plate ngate pgate} {
    7 BTP2 down up_b
    8 BTP4 down up_b
    9 BTN2 up down_b
    10 BTN4 up down_b
} {
    set x [bank_column $k]
    column b$k $x logic_n logic_p VREFN VREFP
    set xd [common_drain $x logic_n logic_p [expr {$track($plate) + 0.19}]]
    via2 $xd $track($plate)
    rect metal1 [expr {$x - 0.145}] [expr {$n_gate_top - 0.2}] [expr {$x + 0.145}] [expr {$track($ngate) + 0.15}]
    gate_from_track $x $track($ngate)
    rect metal1 [expr {$x - 0.145}] [expr {$track($pgate) - 0.15}] [expr {$x + 0.145}] [expr {$p_gate_bottom + 0.2}]
    gate_from_track $x $track($pgate)
}

# well switches to the rails
set x [bank_column 11]
column b11 $x logic_n well_hvt VSSA VDDA
rect metal1 [expr {$x - 0.145}] [expr {$n_gate_top - 0.2}] [expr {$x + 0.145}] [expr {$track(mid_off) + 0.15}]
gate_from_track $x $track(mid_off)
rect metal1 [expr {$x - 0.145}] [expr {$track(mid_on) - 0.15}] [expr {$x + 0.145}] [expr {$p_gate_bottom + 0.2}]
gate_from_track $x $track(mid_on)
set xd [expr {$x + [strip_dx logic_n]}]
ladder $xd [expr {$n_top - 0.42}] $n_top
vwire metal2 $xd [expr {$track(well_p) - 0.19}] [expr {$n_top - 0.05}] 0.26
via2 $xd $track(well_p)
set well_p_from $xd
ladder $xd $p_bottom [expr {$p_bottom + 0.42}]
vwire metal2 $xd [expr {$p_bottom + 0.05}] [expr {$track(well_n) + 0.19}] 0.26
via2 $xd $track(well_n)
set well_n_from $xd
set bank_right [expr {$x + 1.3}]

# reference lines and the rails' n-well
hwire metal3 $vrefn_y 0 [expr {[bank_column 10] + 0.5}] 0.8
hwire metal3 $vrefp_y 0 [expr {[bank_column 10] + 0.5}] 0.8
rect nwell 0 [expr {$p_bottom - 1.1}] $bank_right [expr {$p_bottom + 8.74}]

# MID switches. The nmos sit in an isolated p-well (well_p) over deep n-well, the pmos in
# their own n-well (well_n). The deep n-well's ring is tied to VDDA, the highest potential on
# the chip, so that neither the p-well (VSSA or MID) nor the substrate ever forward-biases
# against it, and the ring carries no switching charge.
set mid_pitch 3.0
set mid_x0 [expr {$bank_right + 6.9}]
set q_bottom 12.6
set hole [list [expr {$mid_x0 - 1.275}] 2.7 [expr {$mid_x0 + 4 * $mid_pitch + 1.275}] 5.8]
lassign $hole hx1 hy1 hx2 hy2
rect dnwell [expr {$hx1 - 1.03}] [expr {$hy1 - 1.03}] [expr {$hx2 + 1.03}] [expr {$hy2 + 1.03}]
foreach {x1 y1 x2 y2} [list \
        [expr {$hx1 - 1.43}] [expr {$hy1 - 1.43}] $hx1 [expr {$hy2 + 1.43}] \
        $hx2 [expr {$hy1 - 1.43}] [expr {$hx2 + 1.43}] [expr {$hy2 + 1.43}] \
        $hx1 [expr {$hy1 - 1.43}] $hx2 $hy1 \
        $hx1 $hy2 $hx2 [expr {$hy2 + 1.43}]] {
    rect nwell $x1 $y1 $x2 $y2
}
rect pwell $hx1 $hy1 $hx2 $hy2
ntap [expr {$hx1 - 1.0}] [expr {$hx2 + 1.0}] [expr {$hy2 + 0.75}]
rect nwell [expr {$mid_x0 - 1.4}] [expr {$q_bottom - 1.1}] [expr {$mid_x0 + 4 * $mid_pitch + 1.4}] [expr {$q_bottom + 1.8}]

set mid_n_y [expr {$n_top - 0.21}]
set mid_p_y [expr {$q_bottom + 0.21}]
foreach k {0 1 2 3 4} plate {BTP2 BTP4 BTN2 BTN4 well} {
    set x [expr {$mid_x0 + $k * $mid_pitch}]
    if {$plate eq "well"} {
        set ncell well_lvt_n
        set pcell well_lvt_p
    } else {
        set ncell mid_n
        set pcell mid_p
    }
    place_n $ncell xm${k}n $x $n_top
    place_p $pcell xm${k}p $x $q_bottom
    set dx [strip_dx $ncell]
    set wn $device_w($ncell)
    set wp $device_w($pcell)

    # sources on MID
    ladder [expr {$x - $dx}] [expr {$n_top - $wn}] $n_top
    via2 [expr {$x - $dx}] $mid_n_y
    ladder [expr {$x - $dx}] $q_bottom [expr {$q_bottom + $wp}]
    via2 [expr {$x - $dx}] $mid_p_y

    if {$plate eq "well"} {
        # drains onto the wells' own straps, the small rings joined to them
        vwire metal1 $x [expr {$n_top - 1.59}] [expr {$n_top - $wn - 0.4}] 0.4
        vwire metal1 $x [expr {$q_bottom + $wp + 0.4}] [expr {$q_bottom + 1.59}] 0.4
        rect metal1 [expr {$x + $dx - 0.115}] [expr {$n_top - $wn - 0.4}] [expr {$x + $dx + 0.115}] [expr {$n_top - $wn}]
        rect metal1 [expr {$x + $dx - 0.115}] [expr {$q_bottom + $wp}] [expr {$x + $dx + 0.115}] [expr {$q_bottom + $wp + 0.4}]
    } else {
        set xd [expr {$x + $dx}]
        ladder $xd [expr {$n_top - $wn}] $n_top
        ladder $xd $q_bottom [expr {$q_bottom + $wp}]
        vwire metal2 $xd [expr {$n_top - $wn + 0.05}] $height 0.26
        via2 $xd $track($plate)
        set plate_x($plate) $xd
    }
}
set mid_right [expr {$mid_x0 + 4 * $mid_pitch}]

# well straps along the rings, gate bars along the pads
rect metal1 [expr {$mid_x0 - 0.8}] [expr {$n_top - 1.59}] [expr {$mid_right + 0.8}] [expr {$n_top - 1.36}]
rect metal1 [expr {$mid_x0 - 0.8}] [expr {$q_bottom + 1.36}] [expr {$mid_right + 0.8}] [expr {$q_bottom + 1.59}]
rect metal1 [expr {$mid_x0 - 0.155}] [expr {$n_top + 0.16}] [expr {$mid_x0 + 1.63}] [expr {$n_top + 0.39}]
rect metal1 [expr {$mid_x0 + 1.37}] [expr {$n_top + 0.16}] [expr {$mid_right + 0.155}] [expr {$n_top + 0.39}]
rect metal1 [expr {$mid_x0 - 0.155}] [expr {$q_bottom - 0.435}] [expr {$mid_right + 0.155}] [expr {$q_bottom - 0.205}]

# risers between the columns
set x [expr {$mid_x0 + 1.5}]
via1 $x [expr {$n_top + 0.275}]
vwire metal2 $x [expr {$n_top + 0.115}] [expr {$track(mid_on) + 0.19}] 0.26
via2 $x $track(mid_on)
hwire metal3 $track(mid_on) [expr {[bank_column 6] - 0.8}] [expr {$x + 0.165}] 0.3
via1 $x [expr {$n_top - 1.475}]
vwire metal2 $x [expr {$track(well_p) - 0.19}] [expr {$n_top - 1.315}] 0.26
via2 $x $track(well_p)
hwire metal3 $track(well_p) [expr {$well_p_from - 0.165}] [expr {$x + 0.165}] 0.3

set x [expr {$mid_x0 + 4.5}]
via1 $x [expr {$q_bottom - 0.32}]
vwire metal2 $x [expr {$track(mid_off) - 0.19}] [expr {$q_bottom - 0.16}] 0.26
via2 $x $track(mid_off)
hwire metal3 $track(mid_off) [expr {[bank_column 4] - 0.8}] [expr {$x + 0.165}] 0.3

set x [expr {$mid_x0 + 7.5}]
via1 $x [expr {$q_bottom + 1.475}]
vwire metal2 $x [expr {$q_bottom + 1.315}] [expr {$track(well_n) + 0.19}] 0.26
via2 $x $track(well_n)
hwire metal3 $track(well_n) [expr {$well_n_from - 0.165}] [expr {$x + 0.165}] 0.3

set x [expr {$mid_x0 + 10.5}]
via1 $x [expr {$hy2 + 0.75}]
vwire metal2 $x [expr {$hy2 + 0.59}] [lindex $rail_vdda 1] 0.26
via1 $x [expr {[lindex $rail_vdda 0] + 0.4}]

set mid_riser [expr {$mid_right + 1.2}]
foreach y [list $mid_n_y $mid_p_y] {
    via2 $mid_riser $y
    hwire metal3 $y [expr {$mid_x0 - 0.6}] [expr {$mid_riser + 0.165}] 0.5
}
vwire metal2 $mid_riser [expr {$mid_n_y - 0.19}] $height 0.26

# remaining channel tracks and the plate tracks
foreach net {down up up_b down_b} {
    hwire metal3 $track($net) [expr {[bank_column 0] - 0.8}] [expr {[bank_column 10] + 0.5}] 0.3
}
foreach net {BTP2 BTP4 BTN2 BTN4} {
    hwire metal3 $track($net) [expr {[bank_column 7] - 0.2}] [expr {$plate_x($net) + 0.165}] 0.3
}

# rails across the whole block
set width [expr {$hx2 + 2.0}]
rect metal1 0 [lindex $rail_vssa 0] $width [lindex $rail_vssa 1]
rect metal1 0 [lindex $rail_vdda 0] $width [lindex $rail_vdda 1]

# ports, in the order of the subcircuit
set index 1
proc pin {name layer x1 y1 x2 y2} {
    global index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}
foreach bit {7 6 5 4 3 2 1 0} {
    pin DAC$bit metal2 [expr {$dac_x($bit) - 0.13}] 0 [expr {$dac_x($bit) + 0.13}] 0.5
}
foreach name {BANK_UP BANK_DN} {
    pin $name metal2 [expr {$pin_x($name) - 0.13}] 0 [expr {$pin_x($name) + 0.13}] 0.5
}
foreach side {P N} {
    foreach bit {7 6 5 4 3 2 1 0} {
        set x [expr {$side eq "P" ? $out_p($bit) : $out_n($bit)}]
        pin B$side$bit metal2 [expr {$x - 0.13}] [expr {$height - 0.5}] [expr {$x + 0.13}] $height
    }
}
foreach name {BTP2 BTP4 BTN2 BTN4} {
    set x $plate_x($name)
    pin $name metal2 [expr {$x - 0.13}] [expr {$height - 0.5}] [expr {$x + 0.13}] $height
}
pin MID metal2 [expr {$mid_riser - 0.13}] [expr {$height - 0.5}] [expr {$mid_riser + 0.13}] $height
pin VREFP metal3 0 [expr {$vrefp_y - 0.4}] 0.5 [expr {$vrefp_y + 0.4}]
pin VREFN metal3 0 [expr {$vrefn_y - 0.4}] 0.5 [expr {$vrefn_y + 0.4}]
pin VDDA metal1 0 [lindex $rail_vdda 0] $width [lindex $rail_vdda 1]
pin VSSA metal1 0 [lindex $rail_vssa 0] $width [lindex $rail_vssa 1]

select clear
foreach cell [cellname list children revtap_drivers] {
    load $cell
    save $cell
}
load revtap_drivers
save revtap_drivers
gds write revtap_drivers.gds
quit -noprompt
