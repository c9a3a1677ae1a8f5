# run from build/layout/revtap_pga_amplifier under the PDK's magicrc, as make layout_pga_amplifier does

drc off
snap internal

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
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

proc via3 {x y} {
    rect metal3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect metal4 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# the generator names its cell by a hash, so the cell is renamed, with the amp_ prefix that every
# cell of this layout carries
proc generate {cell generator args} {
    set params [sky130::${generator}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    set generated [magic::gencell_makecell sky130::$generator {*}$params]
    cellname rename $generated amp_$cell
}

# transistors, gate contacted below the diffusion
proc device {cell generator w l {nf 1}} {
    generate $cell $generator w $w l $l nf $nf guard 0 topc 0 botc 1
    set kind [string index [lindex [split $generator _] 4] 0]
    set ::size($cell) [list $kind $w $l $nf]
}

set nch sky130_fd_pr__nfet_01v8
set pch sky130_fd_pr__pfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
device pair $nlvt 4 1
device cascode $nlvt 4 1 4
device sink $nch 6.5 4 4
device unit_n $nch 4 8
device unit_p $pch 4 8
device error_n $nlvt 4 2 2
device shift $nlvt 0.5 4
device detect $nlvt 1 1
device release_n $nch 0.42 1
device switch_n $nch 0.42 0.15
device switch_p $pch 0.42 0.15
device enable_p $pch 0.84 0.15
device output_p $plvt 7 2 2
device control_p $pch 2 4
device detect_p $pch 0.42 8
device start_p $pch 0.42 10

# resistor fields: one snake of fingers for each resistor, on a common finger pitch
# A snake's bends shorten its extracted length, so its fingers are drawn a little long: 25.3 um
# over ten fingers extracts as l=250 and 25.94 um over four as l=100.
set finger_x0 1.2
set finger_pitch 0.83
set string_length 25.3
set nulling_length 25.94
set dummy_length [expr {$string_length - 4.32}]
generate string sky130_fd_pr__res_high_po_0p35 l $string_length nx 10 snake 1 guard 0
generate nulling sky130_fd_pr__res_high_po_0p35 l $nulling_length nx 4 snake 1 guard 0
generate dummy sky130_fd_pr__res_high_po_0p35 l $dummy_length nx 1 guard 0

proc finger_x {i} {
    global finger_x0 finger_pitch
    return [expr {$finger_x0 + $i * $finger_pitch}]
}

proc place_cell {cell name x y dir} {
    box position [um $x] [um $y]
    if {$dir > 0} {
        getcell amp_$cell child 0 0
    } else {
        getcell amp_$cell v child 0 0
    }
    identify $name
}

# Fingers from the left: a VSSA dummy, the four units of the sense string, the nulling resistor,
# a VSSA dummy. They are flattened into one cell so that their precision-resistor implant is
# drawn as one shape, without the slivers that separate snakes leave between them.
cellname create amp_field_parts
load amp_field_parts
box values 0 0 0 0
for {set unit 1} {$unit <= 4} {incr unit} {
    place_cell string XRs$unit [finger_x [expr {10 * $unit - 4.5}]] 0 1
}
place_cell nulling XRz [finger_x 42.5] 0 1
place_cell dummy XRdummy0 [finger_x 0] 0 1
place_cell dummy XRdummy45 [finger_x 45] 0 1
flatten amp_field

set reference_length 22
generate reference sky130_fd_pr__res_high_po_0p35 l $reference_length nx 5 guard 0
set miller_size 24.5
generate miller sky130_fd_pr__cap_mim_m3_1 w $miller_size l $miller_size
generate sense sky130_fd_pr__cap_mim_m3_1 w 10 l 10

cellname create revtap_pga_amplifier
load revtap_pga_amplifier
box values 0 0 0 0

# channels: metal2 tracks above and below each row, P half positive, N half its mirror
set pitch 0.6
proc tracks {channel first nets} {
    global track_y pitch
    set y $first
    foreach group $nets {
        foreach net $group {
            set track_y($channel,$net) $y
        }
        set y [expr {$y + ($first > 0 ? $pitch : -$pitch)}]
    }
}
tracks C0+ 3.0 {INN EN VSSA cm_sense first_p tail pair_p bias_n}
tracks C0- -3.0 {INP MID VSSA cm_sense first_n tail pair_n bias_n}
tracks G1+ 7.8 {bias_n casc_n release cm_sense}
tracks G1- -7.8 {bias_n casc_n release {MID start} cm_sense en_b EN}
tracks S1+ 19.3 {VSSA OUTP pair_p first_p cm_control error_tail bias_n bias_p reference}
tracks S1- -19.3 {VSSA {OUTN en_b} {pair_n start} {first_n bias_p} {cm_dummy bias_n} error_tail casc_n tail release}
tracks G2+ 24.7 {first_p bias_p cm_control EN}
tracks G2- -24.7 {{first_n en_b} bias_p cm_control EN {cm_dummy bias_n}}
tracks S2+ 35.5 {OUTP first_p cm_control bias_p bias_n casc_n release}
tracks S2- -35.5 {{OUTN en_b} first_n cm_dummy start_a start_b start start_c}

# gate-side edge of each row's diffusion, and the VDDA rails
set row_edge 12.2
set pmos_edge 27.9
set rail_low 39.7
set rail_high 40.7
set rail_y(1) [expr {($rail_low + $rail_high) / 2}]
set rail_y(-1) [expr {-$rail_y(1)}]
set top $rail_high

# connection points of every track, and the vias on it
proc connect {channel net x} {
    global track_x
    lappend track_x($channel,$net) $x
}

proc track {channel net} {
    global track_y
    if {![info exists track_y($channel,$net)]} {
        error "no track for $net in $channel"
    }
    return $track_y($channel,$net)
}

proc place {cell name x dir edge} {
    global size position
    lassign $size($cell) kind w l nf
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    box position [um $x] [um [expr {$edge + $dir * ($w / 2.0 - $shift)}]]
    if {$dir > 0} {
        getcell amp_$cell child 0 0
    } else {
        getcell amp_$cell v child 0 0
    }
    identify $name
    set position($name) [list $cell $x]
}

proc stripe_x {cell x k} {
    global size
    lassign $size($cell) kind w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# a source or drain stripe from the diffusion out to its track, or to the rail
proc stripe {net cell x k dir edge channel} {
    global size rail_y via1_at
    lassign $size($cell) kind w l nf
    set sx [stripe_x $cell $x $k]
    set from [expr {$edge + $dir * ($w - 0.1)}]
    if {$net eq "VDDA"} {
        rect metal1 [expr {$sx - 0.115}] $from [expr {$sx + 0.115}] $rail_y($dir)
        return
    }
    set y [track $channel $net]
    rect metal1 [expr {$sx - 0.115}] $from [expr {$sx + 0.115}] $y
    via1 $sx $y
    connect $channel $net $sx
    lappend via1_at($channel,$net) $sx
}

# gates joined by one bar beside the diffusion, then a stripe to the track
proc gate {net cell x dir edge channel} {
    global size via1_at
    lassign $size($cell) kind w l nf
    set pitch [expr {$l + 0.29}]
    set near [expr {$edge - $dir * ($kind eq "n" ? 0.16 : 0.205)}]
    set far [expr {$near - $dir * 0.23}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    rect metal1 [expr {$first - 0.155}] $near [expr {$last + 0.155}] $far
    set y [track $channel $net]
    rect metal1 [expr {$x - 0.115}] $near [expr {$x + 0.115}] $y
    via1 $x $y
    connect $channel $net $x
    lappend via1_at($channel,$net) $x
}

# substrate or well tap beside a row, with its stub out to the VSSA track or the rail
proc tap {type x dir edge channel} {
    global rail_y via1_at
    set y0 [expr {$edge + $dir * 0.3}]
    rect ${type}diff [expr {$x - 0.205}] [expr {$y0 - 0.205}] [expr {$x + 0.205}] [expr {$y0 + 0.205}]
    rect ${type}diffcont [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y0 - 0.17}] [expr {$x + 0.085}] [expr {$y0 + 0.17}]
    rect viali [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.085}]
    if {$type eq "nsub"} {
        rect metal1 [expr {$x - 0.115}] [expr {$y0 - $dir * 0.145}] [expr {$x + 0.115}] $rail_y($dir)
        return
    }
    set y [track $channel VSSA]
    rect metal1 [expr {$x - 0.115}] [expr {$y0 - $dir * 0.145}] [expr {$x + 0.115}] $y
    via1 $x $y
    connect $channel VSSA $x
    lappend via1_at($channel,VSSA) $x
}

# one row, packed from the left: taps and devices {cell name nets gate ?dir?}
# Row 0 sits on the axis and turns each device its own way, so its channels are C0+ and C0-.
proc row {items dir edge sd_channel gate_channel start} {
    global size
    set cursor $start
    set last tap
    foreach item $items {
        set cell [lindex $item 0]
        if {$cell eq "tap"} {
            set half 0.205
            set spacing 0.6
        } else {
            lassign $size($cell) kind w l nf
            set half [expr {($nf * ($l + 0.29) + 0.29) / 2.0}]
            set spacing [expr {$last eq "tap" ? 0.6 : 0.8}]
        }
        if {$cursor > $start} {
            set cursor [expr {$cursor + $spacing}]
        }
        set x [expr {$cursor + $half}]
        set cursor [expr {$cursor + 2 * $half}]
        set last [expr {$cell eq "tap" ? "tap" : "device"}]

        if {$cell eq "tap"} {
            if {$gate_channel eq ""} {
                tap psub $x 1 -2.0 C0+
            } else {
                tap [lindex $item 1] $x $dir $edge $sd_channel
            }
            continue
        }
        lassign $item cell name nets gate_net own_dir
        set device_dir $dir
        set device_edge $edge
        set sd $sd_channel
        set gc $gate_channel
        if {$gate_channel eq ""} {
            set device_dir $own_dir
            set device_edge [expr {-$own_dir * $w / 2.0}]
            set sd [expr {$own_dir > 0 ? "C0+" : "C0-"}]
            set gc [expr {$own_dir > 0 ? "C0-" : "C0+"}]
        }
        place $cell $name $x $device_dir $device_edge
        set k 0
        foreach net $nets {
            stripe $net $cell $x $k $device_dir $device_edge $sd
            incr k
        }
        gate $gate_net $cell $x $device_dir $device_edge $gc
    }
    return $cursor
}

# side names: P half and N half of the mirrored core
proc sided {side text} {
    if {$side eq "p"} {
        return [string map {@ P % p} $text]
    }
    return [string map {@ N % n} $text]
}

# floor plan in x
set left_edge 0.0
set core_x0 42.0

# input pair ABBA with a dummy at each end, flanked by the tail units
set row0 {
    {tap}
    {unit_n XMtail1 {VSSA tail} bias_n 1}
    {unit_n XMtail2 {VSSA tail} bias_n -1}
    {pair XMdummy1 {VSSA VSSA} VSSA 1}
    {pair XM1a {pair_p tail} INP 1}
    {pair XM2a {tail pair_n} INN -1}
    {pair XM2b {pair_n tail} INN -1}
    {pair XM1b {tail pair_p} INP 1}
    {pair XMdummy2 {VSSA VSSA} VSSA -1}
    {unit_n XMtail3 {tail VSSA} bias_n -1}
    {unit_n XMtail4 {tail VSSA} bias_n 1}
    {tap}
}
set row0_end [row $row0 1 0 "" "" $core_x0]

# core rows, one list for both halves with each side's names and nets
proc core_nmos {side} {
    set error_nets [expr {$side eq "p" ? {cm_control error_tail cm_control} : {cm_dummy error_tail cm_dummy}}]
    set error_gate [expr {$side eq "p" ? "cm_sense" : "MID"}]
    set sink [expr {$side eq "p" ? "XM11" : "XM12"}]
    set cascode [expr {$side eq "p" ? "XM3" : "XM4"}]
    set error [expr {$side eq "p" ? "XM13" : "XM14"}]
    set release [expr {$side eq "p" ? "XMrelease1" : "XMrelease2"}]
    return [list \
        {tap psub} \
        [list sink $sink [sided $side {VSSA OUT@ VSSA OUT@ VSSA}] bias_n] \
        {tap psub} \
        [list cascode $cascode [sided $side {pair_% first_% pair_% first_% pair_%}] casc_n] \
        [list release_n $release [sided $side {first_% VSSA}] release] \
        [list error_n $error $error_nets $error_gate] \
        {tap psub}]
}

proc core_pmos {side} {
    set output [expr {$side eq "p" ? "XM9" : "XM10"}]
    set load [expr {$side eq "p" ? "XM5" : "XM6"}]
    set control [expr {$side eq "p" ? "XM7" : "XM8"}]
    set off [expr {$side eq "p" ? "XMoff1" : "XMoff2"}]
    set diode [expr {$side eq "p" ? "XM16" : "XM17"}]
    set diode_net [expr {$side eq "p" ? "cm_control" : "cm_dummy"}]
    return [list \
        {tap nsub} \
        [list output_p $output [sided $side {VDDA OUT@ VDDA}] first_$side] \
        [list unit_p $load [sided $side {first_% VDDA}] bias_p] \
        [list control_p $control [sided $side {first_% VDDA}] cm_control] \
        [list switch_p $off [sided $side {first_% VDDA}] EN] \
        [list control_p $diode [list $diode_net VDDA] $diode_net] \
        {tap nsub}]
}

# shared devices to the right of the core: bias, common-mode error amplifier, start-up
set shared_p1 {
    {unit_n XMa {bias_n VSSA} bias_n}
    {unit_n XMb1 {bias_p reference} bias_n}
    {unit_n XMb2 {bias_p reference} bias_n}
    {tap psub}
    {unit_n XMb3 {bias_p reference} bias_n}
    {unit_n XMb4 {bias_p reference} bias_n}
    {tap psub}
}
set shared_n1 {
    {unit_n XM15 {error_tail VSSA} bias_n}
    {shift XMshift {casc_n tail} casc_n}
    {switch_n XMoff4 {casc_n VSSA} en_b}
    {detect XMdetect {release VSSA} cm_sense}
    {switch_n XMdetect_off {release VSSA} en_b}
    {switch_n XMen1 {en_b VSSA} EN}
    {tap psub}
    {unit_n XMs3 {start VSSA} bias_n}
    {switch_n XMs4 {start VSSA} en_b}
    {release_n XMs5 {bias_p VSSA} start}
    {switch_n XMoff6 {bias_n VSSA} en_b}
    {tap psub}
}
set shared_p2 {
    {unit_p XMc {bias_p VDDA} bias_p}
    {unit_p XMd {bias_n VDDA} bias_p}
    {unit_p XMshift_source {casc_n VDDA} bias_p}
    {detect_p XMdetect_load {release VDDA} bias_p}
    {switch_p XMoff3 {cm_control VDDA} EN}
    {switch_p XMoff5 {bias_p VDDA} EN}
    {tap nsub}
}
set shared_n2 {
    {start_p XMs1a {start_a start_b} en_b}
    {start_p XMs1b {start_b VDDA} en_b}
    {start_p XMs2a {start start_c} bias_n}
    {start_p XMs2b {start_c start_a} bias_n}
    {enable_p XMen2 {en_b VDDA} EN}
    {tap nsub}
}

set row_end(p1) [row [concat [core_nmos p] $shared_p1] 1 $row_edge S1+ G1+ $core_x0]
set row_end(n1) [row [concat [core_nmos n] $shared_n1] -1 [expr {-$row_edge}] S1- G1- $core_x0]
set row_end(p2) [row [concat [core_pmos p] $shared_p2] 1 $pmos_edge S2+ G2+ $core_x0]
set row_end(n2) [row [concat [core_pmos n] $shared_n2] -1 [expr {-$pmos_edge}] S2- G2- $core_x0]
set rows_end [expr {max($row0_end, $row_end(p1), $row_end(n1), $row_end(p2), $row_end(n2))}]

proc at {name {dx 0}} {
    global position
    return [expr {[lindex $position($name) 1] + $dx}]
}

# n-wells of the PMOS rows, each up to its rail
foreach dir {1 -1} {
    rect nwell [expr {$core_x0 - 0.6}] [expr {$dir * ($pmos_edge - 0.6)}] \
        [expr {$rows_end + 0.6}] [expr {$dir * ($top + 0.3)}]
}

# risers on metal3, each joining one net's tracks in the listed channels
set risers {}
proc riser {net x channels {extend {}}} {
    global risers via2_at
    set ys {}
    foreach channel $channels {
        set y [track $channel $net]
        lappend ys $y
        via2 $x $y
        connect $channel $net $x
        lappend via2_at($channel,$net) $x
    }
    foreach y $extend {
        lappend ys $y
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    rect metal3 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
    lappend risers [list $net $x $low $high]
}

# per side, mirrored
foreach side {p n} sign {+ -} dir {1 -1} {
    set cascode [expr {$side eq "p" ? "XM3" : "XM4"}]
    set sink [expr {$side eq "p" ? "XM11" : "XM12"}]
    riser pair_$side [at $cascode -1.295] [list C0$sign S1$sign]
    riser first_$side [at $cascode 0.645] [list C0$sign S1$sign G2$sign S2$sign]
    riser OUT[string toupper $side] [at $sink] [list S1$sign S2$sign] [expr {$dir * 36.0}]
    via3 [at $sink] [expr {$dir * 36.0}]
}
riser cm_control [at XM16 -0.76] {S1+ G2+ S2+ G2-}
riser cm_dummy [at XM14 -0.145] {S1- G2- S2-}
riser error_tail [at XM13 1.145] {S1+ S1-}
riser cm_sense [at XM13 -2.835] {C0+ C0- G1+ G1-}
riser MID [at XM14 2.8] {C0- G1-}
riser tail [expr {([at XM2a] + [at XM2b]) / 2}] {C0+ C0- S1-}
riser bias_n [at XMa 1.0] {C0+ C0- G1+ G1- S1+ S1- G2- S2+}
riser casc_n [at XMshift -1.0] {G1+ G1- S1- S2+}
riser bias_p [at XMc 1.8] {G2+ G2- S2+ S1+ S1-}
riser release [at XMdetect_load -1.5] {G1+ G1- S1- S2+}
riser EN [at XMd -1.0] {C0+ G2+ G2- G1-}
riser en_b [at XMs4 -0.6] {G1- S1- G2- S2-}
riser start [at XMs3 1.0] {G1- S1- S2-}

# bias reference resistor: five bars in series right of the rows, from reference down to VSSA
set reference_x0 [expr {$rows_end + 1.5}]
set reference_head_near [expr {$reference_length / 2.0 - 0.055}]
set reference_head_far [expr {$reference_length / 2.0 + 2.05}]
box position [um [expr {$reference_x0 + 2 * $finger_pitch}]] 0um
getcell amp_reference child 0 0
identify XRref
for {set i 0} {$i < 4} {incr i} {
    set x1 [expr {$reference_x0 + $i * $finger_pitch - 0.125}]
    set x2 [expr {$reference_x0 + ($i + 1) * $finger_pitch + 0.125}]
    set side [expr {$i % 2 ? 1 : -1}]
    rect metal1 $x1 [expr {$side * $reference_head_near}] $x2 [expr {$side * $reference_head_far}]
}
set x $reference_x0
rect metal1 [expr {$x - 0.125}] $reference_head_near [expr {$x + 0.125}] [track S1+ reference]
via1 $x [track S1+ reference]
connect S1+ reference $x
set x [expr {$reference_x0 + 4 * $finger_pitch}]
rect metal1 [expr {$x - 0.125}] [expr {-$reference_head_near}] [expr {$x + 0.125}] [track S1- VSSA]
via1 $x [track S1- VSSA]
connect S1- VSSA $x

# VSSA rail on metal3 at the right edge, VDDA rails at the top and bottom joined beside it
set vdda_x [expr {$reference_x0 + 4 * $finger_pitch + 1.2}]
set vssa_x [expr {$vdda_x + 1.3}]
set right_edge [expr {$vssa_x + 0.6}]
foreach dir {1 -1} {
    set low [expr {$dir * $rail_low}]
    set high [expr {$dir * $rail_high}]
    rect metal1 [expr {$core_x0 - 0.6}] $low $right_edge $high
    rect metal2 [expr {$core_x0 - 0.6}] $low $right_edge $high
    set y $rail_y($dir)
    rect nsubdiff [expr {$core_x0 - 0.4}] [expr {$y - 0.205}] [expr {$rows_end + 0.4}] [expr {$y + 0.205}]
    rect locali [expr {$core_x0 - 0.3}] [expr {$y - 0.085}] [expr {$rows_end + 0.3}] [expr {$y + 0.085}]
    for {set x [expr {$core_x0 - 0.1}]} {$x < $rows_end + 0.2} {set x [expr {$x + 0.5}]} {
        rect nsubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    for {set x $core_x0} {$x < $right_edge - 0.3} {set x [expr {$x + 2.0}]} {
        via1 $x $y
    }
    via2 $vdda_x $y
}
rect metal3 [expr {$vdda_x - 0.17}] [expr {-$rail_y(1) - 0.165}] [expr {$vdda_x + 0.17}] [expr {$rail_y(1) + 0.165}]
lappend risers [list VDDA $vdda_x [expr {-$rail_y(1)}] $rail_y(1)]
rect metal3 [expr {$vssa_x - 0.5}] [expr {-$top}] [expr {$vssa_x + 0.5}] $top
foreach channel {C0+ C0- S1+ S1-} {
    via2 $vssa_x [track $channel VSSA]
    connect $channel VSSA $vssa_x
    lappend via2_at($channel,VSSA) $vssa_x
}
lappend risers [list VSSA $vssa_x [expr {-$top}] $top]

# passive fields, the N field the mirror of the P field, with the capacitors above on metal3 and metal4
set field_y 20.8

# metal1 over a snake's terminal contact at the axis end, returned as its outer and inner edge
proc terminal {i length dir} {
    global field_y
    set x [finger_x $i]
    set end [expr {$field_y - $length / 2.0}]
    rect viali [expr {$x - 0.095}] [expr {$dir * ($end + 0.085)}] [expr {$x + 0.095}] [expr {$dir * ($end + 2.075)}]
    rect metal1 [expr {$x - 0.125}] [expr {$dir * ($end + 0.025)}] [expr {$x + 0.125}] [expr {$dir * ($end + 2.135)}]
    return [list [expr {$dir * ($end + 0.025)}] [expr {$dir * ($end + 2.135)}]]
}

proc jumper {first last length dir} {
    lassign [terminal $first $length $dir] y1 y2
    terminal $last $length $dir
    rect metal1 [expr {[finger_x $first] - 0.125}] $y1 [expr {[finger_x $last] + 0.125}] $y2
}

# a terminal down to a track
proc terminal_to_track {i length dir channel net} {
    global via1_at
    set x [finger_x $i]
    set y [track $channel $net]
    lassign [terminal $i $length $dir] outer inner
    rect metal1 [expr {$x - 0.125}] $inner [expr {$x + 0.125}] $y
    via1 $x $y
    connect $channel $net $x
    lappend via1_at($channel,$net) $x
}

# the Miller capacitor's plate keeps its bottom right corner whatever its size
set miller_x [expr {40.42 - $miller_size / 2.0 - 0.93}]
set miller_y [expr {10.0 + $miller_size / 2.0 + 0.2}]
set sense_x 6.93
set sense_y 15.2
foreach side {p n} dir {1 -1} sign {+ -} {
    set name [string toupper $side]
    place_cell field XR$side 0 [expr {$dir * $field_y}] $dir

    # units of the string joined at their terminals
    for {set unit 1} {$unit < 4} {incr unit} {
        jumper [expr {10 * $unit}] [expr {10 * $unit + 1}] $string_length $dir
    }
    terminal_to_track 40 $string_length $dir C0$sign cm_sense
    terminal_to_track 44 $nulling_length $dir C0$sign first_$side

    # dummies, both heads tied to VSSA
    set head_near [expr {$dummy_length / 2.0 - 0.055}]
    set head_far [expr {$dummy_length / 2.0 + 2.05}]
    foreach i {0 45} offset {-0.5 0.5} {
        set x [finger_x $i]
        set side_x [expr {$x + $offset}]
        rect metal1 [expr {$side_x - 0.125}] [expr {$dir * ($field_y - $head_far)}] \
            [expr {$side_x + 0.125}] [expr {$dir * ($field_y + $head_far)}]
        foreach sign_y {1 -1} {
            rect metal1 [expr {min($x, $side_x) - 0.125}] [expr {$dir * ($field_y + $sign_y * $head_near)}] \
                [expr {max($x, $side_x) + 0.125}] [expr {$dir * ($field_y + $sign_y * $head_far)}]
        }
        set y_track [track C0$sign VSSA]
        rect metal1 [expr {$x - 0.125}] [expr {$dir * ($field_y - $head_near)}] [expr {$x + 0.125}] $y_track
        via1 $x $y_track
        connect C0$sign VSSA $x
        lappend via1_at(C0$sign,VSSA) $x
    }

    # capacitors over the resistors
    place_cell miller XCc$side $miller_x [expr {$dir * $miller_y}] $dir
    place_cell sense XCs$side $sense_x [expr {$dir * $sense_y}] $dir

    # nulling resistor to the Miller capacitor's bottom plate
    set x [finger_x 41]
    set y [expr {$dir * 6.6}]
    lassign [terminal 41 $nulling_length $dir] outer inner
    rect metal1 [expr {$x - 0.125}] $inner [expr {$x + 0.125}] $y
    via1 $x $y
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] 36.14 [expr {$y + 0.15}]
    via2 36.0 $y
    rect metal3 35.85 $y 36.15 [expr {$dir * 10.2}]

    # sense string's start to the sense capacitor's top plate and the SENSE pin
    set x [finger_x 1]
    set y [expr {$dir * 6.8}]
    lassign [terminal 1 $string_length $dir] outer inner
    rect metal1 [expr {$x - 0.125}] $inner [expr {$x + 0.125}] $y
    via1 $x $y
    rect metal2 0.41 [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    via2 0.55 $y
    rect metal3 0.4 $y 0.7 [expr {$dir * 7.8}]
    via3 0.55 [expr {$dir * 7.8}]
    rect metal4 0 [expr {$dir * 7.56}] 0.79 [expr {$dir * 11.2}]
    rect metal4 0 [expr {$dir * 10.6}] 2.5 [expr {$dir * 11.2}]
    set pin(SENSE$name) [list metal4 0 [expr {$dir * 8.0}] 0.79 [expr {$dir * 9.0}]]

    # Miller capacitor's top plate: a strap to the OUT pin and on to the output riser
    set sink [expr {$side eq "p" ? "XM11" : "XM12"}]
    rect metal4 0 [expr {$dir * 35.6}] [expr {[at $sink] + 0.3}] [expr {$dir * 36.4}]
    rect metal4 35.0 [expr {$dir * ($miller_y + $miller_size / 2.0 - 0.6)}] 37.0 [expr {$dir * 35.6}]
    set pin(OUT$name) [list metal4 0 [expr {$dir * 35.6}] 0.8 [expr {$dir * 36.4}]]
}

# both sense capacitors' bottom plates down to the cm_sense tracks
rect metal3 12.1 -10.2 12.5 10.2
foreach channel {C0+ C0-} {
    via2 12.3 [track $channel cm_sense]
    connect $channel cm_sense 12.3
    lappend via2_at($channel,cm_sense) 12.3
}

# input, common-mode reference and enable pins on the left edge
foreach {name channel} {INP C0- INN C0+ MID C0- EN C0+} {
    connect $channel $name $left_edge
    set y [track $channel $name]
    set pin($name) [list metal2 $left_edge [expr {$y - 0.15}] [expr {$left_edge + 0.6}] [expr {$y + 0.15}]]
}

# tracks on metal2, each from its first connection to its last
foreach key [array names track_x] {
    set xs [lsort -real $track_x($key)]
    set y $track_y($key)
    set x1 [expr {max([lindex $xs 0] - 0.15, $left_edge)}]
    rect metal2 $x1 [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# a clash of two nets on one track height, two risers, or a via1 under a via2 stops the script
set clashes {}
set keys [lsort [array names track_x]]
foreach a $keys {
    foreach b $keys {
        if {[string compare $a $b] >= 0} continue
        lassign [split $a ,] channel_a net_a
        lassign [split $b ,] channel_b net_b
        if {$channel_a ne $channel_b || abs($track_y($a) - $track_y($b)) > 0.3} continue
        set xa [lsort -real $track_x($a)]
        set xb [lsort -real $track_x($b)]
        if {[lindex $xa end] + 0.7 > [lindex $xb 0] && [lindex $xb end] + 0.7 > [lindex $xa 0]} {
            lappend clashes "tracks $a and $b"
        }
    }
}
set count [llength $risers]
for {set i 0} {$i < $count} {incr i} {
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $risers $i] net_a xa low_a high_a
        lassign [lindex $risers $j] net_b xb low_b high_b
        if {abs($xa - $xb) < 0.8 && $low_a < $high_b && $low_b < $high_a} {
            lappend clashes "risers $net_a and $net_b at $xa and $xb"
        }
    }
}
foreach key [array names via2_at] {
    if {![info exists via1_at($key)]} continue
    foreach x2 $via2_at($key) {
        foreach x1 $via1_at($key) {
            if {abs($x1 - $x2) < 0.45} {
                lappend clashes "vias on $key at $x1 and $x2"
            }
        }
    }
}
if {[llength $clashes] > 0} {
    foreach clash $clashes {
        puts "clash: $clash"
    }
    error "layout clashes"
}

# ports in the schematic's order, and bias_n named for the benches' probes
set pin(VDDA) [list metal1 $core_x0 $rail_low $right_edge $rail_high]
set pin(VSSA) [list metal3 [expr {$vssa_x - 0.5}] [expr {-$top}] [expr {$vssa_x + 0.5}] $top]
set index 1
foreach name {INP INN OUTP OUTN SENSEP SENSEN MID EN VDDA VSSA} {
    lassign $pin($name) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
    incr index
}
set y [track C0+ bias_n]
set x [lindex [lsort -real $track_x(C0+,bias_n)] 0]
rect metal2 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
label bias_n c metal2

save revtap_pga_amplifier
gds write revtap_pga_amplifier.gds
quit -noprompt
