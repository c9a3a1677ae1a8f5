drc off

proc cmp_cell {name kind args} {
    if {[cellname list exists $name] != 0} { return $name }
    set params [sky130::${kind}_defaults]
    foreach {key value} $args { dict set params $key $value }
    set generated [magic::gencell_makecell sky130::$kind {*}$params]
    cellname rename $generated $name
    return $name
}

# every generated device cell carries the cmp_ prefix
set nch sky130_fd_pr__nfet_01v8
set pch sky130_fd_pr__pfet_01v8
cmp_cell cmp_in    $nch w 3   l 0.5  nf 4 guard 0 topc 0 botc 1
cmp_cell cmp_dummy $nch w 3   l 0.5  nf 1 guard 0 topc 0 botc 1
cmp_cell cmp_tail  $nch w 0.5 l 1    nf 2 guard 0 topc 1 botc 0
cmp_cell cmp_ln    $nch w 1   l 0.3  nf 1 guard 0 topc 1 botc 0
cmp_cell cmp_n1    $nch w 1   l 0.15 nf 1 guard 0 topc 1 botc 0
cmp_cell cmp_n05   $nch w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0
cmp_cell cmp_tail2 $pch w 0.7 l 0.15 nf 1 guard 0 topc 0 botc 1
cmp_cell cmp_lp    $pch w 2   l 0.3  nf 1 guard 0 topc 0 botc 1
cmp_cell cmp_p1    $pch w 1   l 0.15 nf 1 guard 0 topc 0 botc 1
cmp_cell cmp_p2    $pch w 2   l 0.15 nf 1 guard 0 topc 0 botc 1
cmp_cell cmp_p3    $pch w 3   l 0.15 nf 1 guard 0 topc 0 botc 1
cmp_cell cmp_cint sky130_fd_pr__cap_mim_m3_1 w 3.5 l 3.5

# start from an empty cell when sourced again in one session
load revtap_core_comparator
select top cell
select area
delete

proc paint_box {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a segment is named by its net, which only documents the drawing
proc wire {net layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        paint_box $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    } else {
        paint_box $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    }
}

# vertical met1 drop or riser, 0.26 wide
proc riser {net x y1 y2} { wire $net metal1 $x $y1 $x $y2 0.26 }

# horizontal met2 track, long enough to enclose the vias at its ends
proc track {net y x1 x2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    wire $net metal2 [expr {$x1 - 0.16}] $y [expr {$x2 + 0.16}] $y 0.3
}

proc via1_at {x y} {
    paint_box via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    paint_box metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box via2   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3_at {x y} {
    paint_box metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box via3   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# substrate tie under a VSSA via, so every nmos row has taps close by
proc ptap_at {x y} {
    paint_box psubdiff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    paint_box psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_box locali [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    paint_box viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# the generators centre a device on diffusion and pad together, so the
# diffusion sits off the cell origin by this much
set origin_shift [dict create cmp_in -0.155 cmp_dummy -0.155 cmp_tail 0.155 cmp_ln 0.155 \
    cmp_n1 0.155 cmp_n05 0.155 cmp_tail2 -0.18 cmp_lp -0.18 cmp_p1 -0.18 cmp_p2 -0.18 \
    cmp_p3 -0.18 cmp_cint 0]

proc place {inst cell x y {orient 0}} {
    global origin_shift
    set y [expr {$y + [dict get $origin_shift $cell]}]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $inst
}

# rows, channels and tracks
set width 23.6
set axis 15.0
set y_row1 3.2
set y_row2 11.5
set y_row3 16.9
set t_topn 1.6
set t_topp 2.4
set t_dip 6.85
set t_din 7.45
set t_tail 8.05
set t_vssa 8.65
set t_out2 9.25
set t_q2 9.85
set t_outp 12.5
set t_outn 13.1
set t_q 13.7
set t_qb 14.3
set t_strobe 15.5
set t_strobe_b 16.1
set t_cmp_en 12.5
set t_en_b 13.1
set t_clk 13.7
set t_strobe_raw 14.3
set t_latch 20.5
set t_out4 21.1
set y_vdda 21.7
set height 22.7

# gate pad edges of the second and third rows
set pad2 [expr {$y_row2 + 0.16}]
set pad2_top [expr {$y_row2 + 0.39}]
set pad3 [expr {$y_row3 - 0.16}]

# rails, with taps under them
wire VSSA metal1 0 0.5 $width 0.5 1.0
wire VSSA metal2 0 0.5 $width 0.5 1.0
paint_box psubdiff 0.2 0.295 [expr {$width - 0.2}] 0.705
wire VDDA metal1 0 [expr {$y_vdda + 0.5}] $width [expr {$y_vdda + 0.5}] 1.0
wire VDDA metal2 0 [expr {$y_vdda + 0.5}] $width [expr {$y_vdda + 0.5}] 1.0
set y_ntap [expr {$y_vdda + 0.5}]
paint_box nsubdiff 0.2 [expr {$y_ntap - 0.205}] [expr {$width - 0.2}] [expr {$y_ntap + 0.205}]
paint_box nwell 0 [expr {$y_row3 - 0.6}] $width $height
paint_box locali 0.3 0.415 [expr {$width - 0.3}] 0.585
paint_box locali 0.3 [expr {$y_ntap - 0.085}] [expr {$width - 0.3}] [expr {$y_ntap + 0.085}]
for {set x 0.5} {$x < $width - 0.4} {set x [expr {$x + 0.5}]} {
    paint_box psubdiffcont [expr {$x - 0.085}] 0.415 [expr {$x + 0.085}] 0.585
    paint_box viali [expr {$x - 0.085}] 0.415 [expr {$x + 0.085}] 0.585
    paint_box nsubdiffcont [expr {$x - 0.085}] [expr {$y_ntap - 0.085}] [expr {$x + 0.085}] [expr {$y_ntap + 0.085}]
    paint_box viali [expr {$x - 0.085}] [expr {$y_ntap - 0.085}] [expr {$x + 0.085}] [expr {$y_ntap + 0.085}]
}

# met2 of each rail stitched to its met1, so that the assembly can join the rails on met2
for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
    via1_at $x 0.5
    via1_at $x [expr {$y_vdda + 0.5}]
}

# inner VSSA track joined to the bottom rail at both ends
track VSSA $t_vssa 0.45 [expr {$width - 0.45}]
foreach x [list 0.45 [expr {$width - 0.45}]] {
    riser VSSA $x 0.5 $t_vssa
    via1_at $x $t_vssa
    ptap_at $x [expr {$t_vssa - 1.2}]
}

# helpers for the mirrored core: side -1 is the p half, +1 the n half
proc mx {side d} { global axis; return [expr {$axis + $side * $d}] }
proc half {side p n} { if {$side < 0} { return $p } else { return $n } }

# nmos source to the inner VSSA track, with a tap under the via
proc to_vssa {x y_from} {
    global t_vssa
    riser VSSA $x $y_from [expr {$t_vssa - 0.16}]
    via1_at $x $t_vssa
    global taps
    foreach tap $taps { if {abs($tap - $x) < 0.7} { return } }
    lappend taps $x
    ptap_at $x $t_vssa
}
set taps {}

# pmos source up to the VDDA rail
proc to_vdda {x y_from} {
    global y_vdda
    riser VDDA $x $y_from [expr {$y_vdda + 0.3}]
}

# input pair, ABBA BAAB with a dummy at each end
set y_in [expr {$y_row1 + 1.5}]
place XM_left cmp_in [mx -1 1.975] $y_in
place XM_right cmp_in [mx 1 1.975] $y_in
place XMdummy_left cmp_dummy [mx -1 4.54] $y_in
place XMdummy_right cmp_dummy [mx 1 4.54] $y_in
foreach side {-1 1} {
    paint_box metal1 [mx $side 4.03] 0.5 [mx $side 5.05] [expr {$y_row1 + 3.0}]
}

set row1_top [expr {$y_row1 + 3.0}]
set row1_pad [expr {$y_row1 - 0.16}]
foreach {d net} {-3.16 TOPP -2.37 TOPN -1.58 TOPN -0.79 TOPP 0.79 TOPN 1.58 TOPP 2.37 TOPP 3.16 TOPN} {
    set x [expr {$axis + $d}]
    riser $net $x [expr {$t_topn - 0.16}] $row1_pad
    via1_at $x [expr {$net eq "TOPP" ? $t_topp : $t_topn}]
}
track TOPP $t_topp 0.3 [mx 1 3.16]
track TOPN $t_topn 0.3 [mx 1 3.16]

# drains and tail rise into the second channel, every drain drop up to the upper di track
# so that di_p and di_n cross the same tracks
foreach {d net} {-3.555 di_p -2.765 tail -1.975 di_n -1.185 tail -0.395 di_p
                 0.395 di_n 1.185 tail 1.975 di_p 2.765 tail 3.555 di_n} {
    set x [expr {$axis + $d}]
    switch $net {
        tail { riser tail $x $row1_top [expr {$t_tail + 0.16}]; via1_at $x $t_tail }
        di_p { riser di_p $x $row1_top [expr {$t_din + 0.16}]; via1_at $x $t_dip }
        di_n { riser di_n $x $row1_top [expr {$t_din + 0.16}]; via1_at $x $t_din }
    }
}
track di_p $t_dip [mx -1 4.45] [mx 1 1.975]
track di_n $t_din [mx -1 1.975] [mx 1 4.45]
track tail $t_tail [mx -1 2.765] [mx 1 2.765]

# first-stage tail on the axis, strobe from the axis riser
place XMtail cmp_tail $axis [expr {$y_row2 - 0.25}]
set row2_bottom_tail [expr {$y_row2 - 0.5}]
riser tail $axis $row2_bottom_tail [expr {$t_tail - 0.16}]
via1_at $axis $t_tail
to_vssa [mx -1 1.29] $row2_bottom_tail
to_vssa [mx 1 1.29] $row2_bottom_tail
paint_box metal1 [mx -1 1.125] $pad2 [mx 1 1.125] $pad2_top
riser strobe $axis $pad2 [expr {$t_strobe + 0.16}]
via1_at $axis $t_strobe

# second-stage tail on the axis; its drain feeds latch_top
place XMtail2 cmp_tail2 $axis [expr {$y_row3 + 0.35}]
to_vdda [mx -1 0.22] [expr {$y_row3 + 0.35}]
riser latch_top [mx 1 0.22] [expr {$y_row3 + 0.35}] [expr {$t_latch + 0.16}]
via1_at [mx 1 0.22] $t_latch
riser strobe_b $axis [expr {$t_strobe_b - 0.16}] $pad3
via1_at $axis $t_strobe_b
track latch_top $t_latch [mx -1 1.905] [mx 1 1.905]

set row2_bottom [expr {$y_row2 - 1.0}]
set row3_top1 [expr {$y_row3 + 1.0}]

foreach side {-1 1} {
    set out     [half $side outp outn]
    set other   [half $side outn outp]
    set di      [half $side di_p di_n]
    set q_mine  [half $side q_b q]
    set q_other [half $side q q_b]
    set t_mine  [half $side $t_outp $t_outn]
    set t_other [half $side $t_outn $t_outp]
    set t_qm    [half $side $t_qb $t_q]
    set t_qo    [half $side $t_q $t_qb]
    set s       [half $side 1 2]

    # latch pair and reset device, the gates of the cross pair shared in one riser
    place XMln$s cmp_ln [mx $side 2.2] [expr {$y_row2 - 0.5}]
    place XMr$s cmp_n1 [mx $side 3.6] [expr {$y_row2 - 0.5}]
    place XMlp$s cmp_lp [mx $side 2.2] [expr {$y_row3 + 1.0}]
    place XMpre$s cmp_p1 [mx $side 3.6] [expr {$y_row3 + 0.5}]
    to_vssa [mx $side 1.905] $row2_bottom
    to_vssa [mx $side 3.82] $row2_bottom
    riser $out [mx $side 2.495] $row2_bottom [expr {$t_out2 - 0.16}]
    riser $out [mx $side 3.38] $row2_bottom [expr {$t_out2 - 0.16}]
    via1_at [mx $side 2.495] $t_out2
    via1_at [mx $side 3.38] $t_out2
    track $out $t_out2 [mx $side 2.495] [mx $side 3.38]
    riser $other [mx $side 2.2] $pad2 $pad3
    via1_at [mx $side 2.2] $t_other

    # output riser of the half, from the second channel to the fourth
    riser $out [mx $side 2.94] [expr {$t_out2 - 0.16}] [expr {$t_out4 + 0.16}]
    via1_at [mx $side 2.94] $t_out2
    via1_at [mx $side 2.94] $t_mine
    via1_at [mx $side 2.94] $t_out4
    riser $out [mx $side 2.495] [expr {$y_row3 + 2.0}] [expr {$t_out4 + 0.16}]
    via1_at [mx $side 2.495] $t_out4
    track $out $t_out4 [mx $side 2.495] [mx $side 2.94]
    riser latch_top [mx $side 1.905] [expr {$y_row3 + 2.0}] [expr {$t_latch + 0.16}]
    via1_at [mx $side 1.905] $t_latch

    # integration node riser, started at the lower di track on both halves
    riser $di [mx $side 4.45] [expr {$t_dip - 0.16}] [expr {$row3_top1 + 0.33}]
    via1_at [mx $side 4.45] [half $side $t_dip $t_din]
    paint_box metal1 [mx $side 3.6] $pad2 [mx $side 4.58] $pad2_top
    riser $di [mx $side 3.82] $row3_top1 [expr {$row3_top1 + 0.33}]
    paint_box metal1 [mx $side 3.705] [expr {$row3_top1 + 0.07}] [mx $side 4.58] [expr {$row3_top1 + 0.33}]
    to_vdda [mx $side 3.38] $row3_top1
    riser strobe [mx $side 3.6] [expr {$t_strobe - 0.16}] $pad3
    via1_at [mx $side 3.6] $t_strobe

    # integration capacitor, top plate reached through a stack on the di riser
    set y_stack 11.25
    via1_at [mx $side 4.45] $y_stack
    via2_at [mx $side 4.45] $y_stack
    via3_at [mx $side 4.45] $y_stack
    set y_cap 7.85
    if {$side < 0} {
        place XCint1 cmp_cint [mx $side 5.2] $y_cap h
    } else {
        place XCint2 cmp_cint [mx $side 5.2] $y_cap
    }
    paint_box metal4 [mx $side 4.2] 9.3 [mx $side 4.75] [expr {$y_stack + 0.3}]
    via2_at [mx $side 7.3] $t_vssa

    # set-reset nor of this half, its two devices joined by met1 bridges
    place XMq${s}n1 cmp_n05 [mx $side 5.25] [expr {$y_row2 - 0.25}]
    place XMq${s}n2 cmp_n05 [mx $side 6.25] [expr {$y_row2 - 0.25}]
    place XMq${s}p1 cmp_p1 [mx $side 5.25] [expr {$y_row3 + 0.5}]
    place XMq${s}p2 cmp_p1 [mx $side 6.25] [expr {$y_row3 + 0.5}]
    to_vssa [mx $side 5.03] [expr {$y_row2 - 0.5}]
    to_vssa [mx $side 6.47] [expr {$y_row2 - 0.5}]
    to_vdda [mx $side 5.03] $row3_top1
    paint_box metal1 [mx $side 5.355] [expr {$y_row2 - 0.5}] [mx $side 6.145] [expr {$y_row2 - 0.27}]
    paint_box metal1 [mx $side 5.355] [expr {$row3_top1 - 0.23}] [mx $side 6.145] $row3_top1
    riser $out [mx $side 5.25] $pad2 $pad3
    via1_at [mx $side 5.25] $t_mine
    riser $q_other [mx $side 6.25] $pad2 $pad3
    via1_at [mx $side 6.25] $t_qo
    riser $q_mine [mx $side 5.75] [expr {$y_row2 - 0.5}] [expr {$t_q2 - 0.16}]
    via1_at [mx $side 5.75] $t_q2
    track $q_mine $t_q2 [mx $side 5.75] [mx $side 6.95]
    riser $q_mine [mx $side 6.95] [expr {$t_q2 - 0.16}] [expr {$t_latch + 0.16}]
    via1_at [mx $side 6.95] $t_q2
    via1_at [mx $side 6.95] $t_qm
    via1_at [mx $side 6.95] $t_latch
    riser $q_mine [mx $side 6.47] $row3_top1 [expr {$t_latch + 0.16}]
    via1_at [mx $side 6.47] $t_latch
    track $q_mine $t_latch [mx $side 6.47] [mx $side 6.95]

    # output inverter on the p half, its dummy load on the n half
    set load [half $side CMP q_dummy]
    place XM[half $side on dn] cmp_n1 [mx $side 7.6] [expr {$y_row2 - 0.5}]
    place XM[half $side op dp] cmp_p2 [mx $side 7.6] [expr {$y_row3 + 1.0}]
    to_vssa [mx $side 7.38] $row2_bottom
    to_vdda [mx $side 7.38] [expr {$y_row3 + 2.0}]
    riser $q_mine [mx $side 7.6] $pad2 $pad3
    via1_at [mx $side 7.6] $t_qm
    riser $load [mx $side 8.02] $row2_bottom [expr {$y_row3 + 2.0}]
}
track outp $t_outp [mx -1 5.25] [mx 1 2.94]
track outn $t_outn [mx -1 2.94] [mx 1 5.25]
track q_b $t_qb [mx -1 7.6] [mx 1 6.25]
track q $t_q [mx -1 6.25] [mx 1 7.6]

# strobe logic, left of the mirrored core
set x_en 1.2
set x_nor 2.3
set x_raw 3.95
set x_sb 4.6
set x_s 5.75

place XMenn cmp_n05 $x_en [expr {$y_row2 - 0.25}]
place XMenp cmp_p1 $x_en [expr {$y_row3 + 0.5}]
to_vssa [expr {$x_en - 0.22}] [expr {$y_row2 - 0.5}]
to_vdda [expr {$x_en - 0.22}] [expr {$y_row3 + 1.0}]
riser CMP_EN $x_en $pad2 $pad3
via1_at $x_en $t_cmp_en
track CMP_EN $t_cmp_en 0.3 $x_en
riser en_b [expr {$x_en + 0.42}] [expr {$y_row2 - 0.5}] [expr {$y_row3 + 1.0}]
via1_at [expr {$x_en + 0.42}] $t_en_b

place XMnorn1 cmp_n1 $x_nor [expr {$y_row2 - 0.5}]
place XMnorn2 cmp_n1 [expr {$x_nor + 1.0}] [expr {$y_row2 - 0.5}]
place XMnorp1 cmp_p3 $x_nor [expr {$y_row3 + 1.5}]
place XMnorp2 cmp_p3 [expr {$x_nor + 1.0}] [expr {$y_row3 + 1.5}]
to_vssa [expr {$x_nor - 0.22}] $row2_bottom
to_vssa [expr {$x_nor + 1.22}] $row2_bottom
to_vdda [expr {$x_nor - 0.22}] [expr {$y_row3 + 3.0}]
paint_box metal1 [expr {$x_nor + 0.105}] $row2_bottom [expr {$x_nor + 0.895}] [expr {$row2_bottom + 0.23}]
paint_box metal1 [expr {$x_nor + 0.105}] [expr {$y_row3 + 2.77}] [expr {$x_nor + 0.895}] [expr {$y_row3 + 3.0}]
riser CLK $x_nor $pad2 $pad3
via1_at $x_nor $t_clk
track CLK $t_clk 0.3 $x_nor
riser en_b [expr {$x_nor + 1.0}] $pad2 $pad3
via1_at [expr {$x_nor + 1.0}] $t_en_b
track en_b $t_en_b [expr {$x_en + 0.42}] [expr {$x_nor + 1.0}]
riser strobe_raw [expr {$x_nor + 0.5}] $row2_bottom [expr {$t_out2 - 0.16}]
via1_at [expr {$x_nor + 0.5}] $t_out2
track strobe_raw $t_out2 [expr {$x_nor + 0.5}] $x_raw
riser strobe_raw $x_raw [expr {$t_out2 - 0.16}] [expr {$t_latch + 0.16}]
via1_at $x_raw $t_out2
via1_at $x_raw $t_strobe_raw
via1_at $x_raw $t_latch
riser strobe_raw [expr {$x_nor + 1.22}] [expr {$y_row3 + 3.0}] [expr {$t_latch + 0.16}]
via1_at [expr {$x_nor + 1.22}] $t_latch
track strobe_raw $t_latch [expr {$x_nor + 1.22}] $x_raw

foreach {x input t_in output t_output} [list $x_sb strobe_raw $t_strobe_raw strobe_b $t_strobe_b \
                                            $x_s strobe_b $t_strobe_b strobe $t_strobe] {
    place XM[expr {$output eq "strobe_b" ? "sb" : "s"}]n cmp_n1 $x [expr {$y_row2 - 0.5}]
    place XM[expr {$output eq "strobe_b" ? "sb" : "s"}]p cmp_p2 $x [expr {$y_row3 + 1.0}]
    to_vssa [expr {$x - 0.22}] $row2_bottom
    to_vdda [expr {$x - 0.22}] [expr {$y_row3 + 2.0}]
    riser $input $x $pad2 $pad3
    via1_at $x $t_in
    riser $output [expr {$x + 0.42}] $row2_bottom [expr {$y_row3 + 2.0}]
    via1_at [expr {$x + 0.42}] $t_output
}
track strobe_raw $t_strobe_raw $x_raw $x_sb

# clock tracks span the whole mirrored core, so both halves see them alike
track strobe_b $t_strobe_b [expr {$x_sb + 0.42}] [mx 1 8.3]
track strobe $t_strobe [expr {$x_s + 0.42}] [mx 1 8.3]

# comparator output to the left edge
riser CMP [mx -1 8.02] [expr {$y_row3 + 2.0}] [expr {$t_out4 + 0.16}]
via1_at [mx -1 8.02] $t_out4
track CMP $t_out4 0.3 [mx -1 8.02]

# ports on the left edge and the rails, in the subcircuit's order
set index 0
foreach {name layer x1 y1 x2 y2} [list \
        TOPP metal2 0 [expr {$t_topp - 0.3}] 0.6 [expr {$t_topp + 0.3}] \
        TOPN metal2 0 [expr {$t_topn - 0.3}] 0.6 [expr {$t_topn + 0.3}] \
        CLK metal2 0 [expr {$t_clk - 0.3}] 0.6 [expr {$t_clk + 0.3}] \
        CMP_EN metal2 0 [expr {$t_cmp_en - 0.3}] 0.6 [expr {$t_cmp_en + 0.3}] \
        CMP metal2 0 [expr {$t_out4 - 0.3}] 0.6 [expr {$t_out4 + 0.3}] \
        VDDA metal1 0 $y_vdda $width $height \
        VSSA metal1 0 0 $width 1.0] {
    incr index
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

select top cell
save revtap_core_comparator
foreach cell [cellname list children revtap_core_comparator] {
    load $cell
    save $cell
}
load revtap_core_comparator
