# run from build/layout/revtap_cdac under the PDK's magicrc, as make layout_cdac does

drc off

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect metal4 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# unit cell
# The generator names its cell by a hash, so the cell is renamed.
cellname create revtap_cdac
load revtap_cdac
box values 0 0 0 0
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 3
dict set params l 3
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_scratch {*}$params
set generated [instance list celldef unit_scratch]
select cell unit_scratch
delete
cellname rename $generated revtap_cdac_unit
load revtap_cdac

# unit geometry about the cell origin, in the generator's own orientation
# (capacitor to the left, bottom-plate contact strip to the right)
set plate_half_width 2.43
set plate_half_height 1.7
set pad_left -2.035
set pad_right 0.575
set pad_half_height 1.305
set strip_left 1.93
set strip_right 2.41

# floor plan
set columns 14
set rows 19
set row_gap 1.2
set capacitor_gap 1.2
set track_pitch 0.56
set track_margin 0.6
set row_pitch [expr {2 * $plate_half_height + $row_gap}]
set spine_gap 9.0
set spine_width 1.5
set spine_to_dummies 1.0
set neck_width 0.4
set column_pitch_estimate 7.0
set bus_pitch 1.0
set bus_width 0.5
set bus_to_dummies 1.5
# straps run 1.25 um past the outer rows, onto the dummy plates' edge, as they do inside
set strap_tail 1.25

# groups, largest first, with their units
set groups {B7 128 B6 64 B5 32 B4 16 B3 8 B2 4 B1 2 B0 1 BE 1 BT2 2 BT4 4}
set ports {TOP B7 B6 B5 B4 B3 B2 B1 B0 BE BT2 BT4 VSSA}

# placement
# Every group is point symmetric about the centre, which lies between columns 6 and 7 on
# row 9. B0 and BE take the two cells beside the centre, and the rest fill outward from the
# smallest group. The four corners are left empty because the array holds 266 cells.
# Units on the top row extract about 0.1 fF more to TOP than the rest, and the outer rings
# differ by a few aF a unit. The top row (and the bottom row, its mirror) is therefore shared
# among B7 to B4 as 4, 5, 2 and 1, a split taken from the extracted carries: all 12 in B7
# put the 511 to 512 carry 0.25 LSB high.
set centre_column [expr {($columns - 1) / 2.0}]
set centre_row [expr {($rows - 1) / 2.0}]
set last_column [expr {$columns - 1}]
set last_row [expr {$rows - 1}]
foreach cell [list "0 0" "$last_column $last_row" "$last_column 0" "0 $last_row"] {
    set group_at($cell) ""
}
set group_at([list 6 9]) B0
set group_at([list 7 9]) BE
set pairs [dict create B1 1 BT2 1 B2 2 BT4 2 B3 4 B4 8 B5 16 B6 32 B7 64]
set column 1
foreach group {B7 B6 B5 B6 B7 B6 B7 B4 B7 B6 B5 B6} {
    set group_at([list $column $last_row]) $group
    set group_at([list [expr {$last_column - $column}] 0]) $group
    dict incr pairs $group -1
    incr column
}
set candidates {}
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        if {[info exists group_at([list $column $row])]} continue
        set mirror [list [expr {$last_column - $column}] [expr {$last_row - $row}]]
        if {[lindex $mirror 0] < $column || ([lindex $mirror 0] == $column && [lindex $mirror 1] < $row)} continue
        set dx [expr {($column - $centre_column) * $column_pitch_estimate}]
        set dy [expr {($row - $centre_row) * $row_pitch}]
        lappend candidates [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $column $row]
    }
}
set candidates [lsort -real -index 1 $candidates]
set candidates [lsort -real -index 0 $candidates]
set next 0
dict for {group pair_count} $pairs {
    for {set pair 0} {$pair < $pair_count} {incr pair} {
        lassign [lindex $candidates $next] - - column row
        set group_at([list $column $row]) $group
        set group_at([list [expr {$last_column - $column}] [expr {$last_row - $row}]]) $group
        incr next
    }
}

# tracks in each channel, one for every group in its two columns
for {set pair 0} {$pair < $columns / 2} {incr pair} {
    set tracks($pair) {}
    foreach {group units} $groups {
        foreach column [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
            for {set row 0} {$row < $rows} {incr row} {
                if {$group_at([list $column $row]) eq $group && [lsearch $tracks($pair) $group] < 0} {
                    lappend tracks($pair) $group
                }
            }
        }
    }
}

# column centres, the plates' contact strips facing each channel
set x 0.0
set column_x(-1) $x
set x [expr {$x + 2 * $plate_half_width + $capacitor_gap}]
for {set column 0} {$column < $columns} {incr column} {
    set column_x($column) $x
    if {$column % 2 == 0} {
        set pair [expr {$column / 2}]
        set channel_left($pair) [expr {$x + $plate_half_width}]
        set width [expr {([llength $tracks($pair)] - 1) * $track_pitch + 2 * $track_margin}]
        set x [expr {$x + 2 * $plate_half_width + $width}]
    } else {
        set x [expr {$x + 2 * $plate_half_width + $capacitor_gap}]
    }
}
set column_x($columns) $x
set width [expr {$x + $plate_half_width}]

# buses at the bottom, then the dummy row, the array, the spine and the top dummy row
set bus_count [expr {[llength $groups] / 2}]
set index 0
foreach {group units} $groups {
    set bus_y($group) [expr {($bus_count - 1 - $index) * $bus_pitch + $bus_width / 2}]
    incr index
}
set y [expr {($bus_count - 1) * $bus_pitch + $bus_width + $bus_to_dummies + $plate_half_height}]
set row_y(-1) $y
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$y + $row_pitch}]
    set row_y($row) $y
}
set spine_bottom [expr {$row_y($last_row) + $plate_half_height + $spine_gap}]
set spine_top [expr {$spine_bottom + $spine_width}]
set row_y($rows) [expr {$spine_top + $spine_to_dummies + $plate_half_height}]
set height [expr {$row_y($rows) + $plate_half_height}]

# x of a unit's feature, mirrored on odd columns
proc feature_x {column offset} {
    global column_x
    if {$column % 2 != 0 || $column == -1} {
        return [expr {$column_x($column) - $offset}]
    }
    return [expr {$column_x($column) + $offset}]
}

proc place {name column row} {
    global column_x row_y
    box values [um $column_x($column)] [um $row_y($row)] [um $column_x($column)] [um $row_y($row)]
    if {$column % 2 != 0 || $column == -1} {
        getcell revtap_cdac_unit h child 0 0
    } else {
        getcell revtap_cdac_unit child 0 0
    }
    identify $name
}

# active units
foreach {group units} $groups {set count($group) 0}
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set group $group_at([list $column $row])
        if {$group eq ""} continue
        place XC${group}_$count($group) $column $row
        incr count($group)
    }
}

# dummy ring
set dummy 0
for {set column -1} {$column <= $columns} {incr column} {
    foreach row [list -1 $rows] {
        place XDUMMY_$dummy $column $row
        incr dummy
    }
}
for {set row 0} {$row < $rows} {incr row} {
    foreach column [list -1 $columns] {
        place XDUMMY_$dummy $column $row
        incr dummy
    }
}

# dummies shorted on metal4, pad to strip, and joined around the ring
foreach row [list -1 $rows] {
    rect metal4 [feature_x -1 $strip_right] [expr {$row_y($row) - $pad_half_height}] \
        [feature_x $columns $strip_right] [expr {$row_y($row) + $pad_half_height}]
}
foreach column [list -1 $columns] {
    set x1 [feature_x $column $strip_left]
    set x2 [feature_x $column $strip_right]
    rect metal4 [expr {min($x1, $x2)}] $row_y(-1) [expr {max($x1, $x2)}] $row_y($rows)
    for {set row 0} {$row < $rows} {incr row} {
        set x1 [feature_x $column $pad_left]
        set x2 [feature_x $column $strip_right]
        rect metal4 [expr {min($x1, $x2)}] [expr {$row_y($row) - $pad_half_height}] \
            [expr {max($x1, $x2)}] [expr {$row_y($row) + $pad_half_height}]
    }
}

# top plates: a metal4 strap over each column's pads, into the spine above the array
# Every strap stops where a further row's capacitor would begin, and a narrow neck climbs to
# the spine. The spine sits 9 um above the top row because its edge adds fringe to the plates
# below it (0.04 fF a unit at 2 um).
set spine_left 0
set spine_right 0
for {set column 0} {$column < $columns} {incr column} {
    set first -1
    for {set row 0} {$row < $rows} {incr row} {
        if {$group_at([list $column $row]) ne "" && $first < 0} {set first $row}
    }
    set x1 [feature_x $column $pad_left]
    set x2 [feature_x $column $pad_right]
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set strap_top [expr {$row_y($last_row) + $plate_half_height + $strap_tail}]
    rect metal4 $left [expr {$row_y($first) - $plate_half_height - $strap_tail}] $right $strap_top
    set middle [expr {($left + $right) / 2}]
    rect metal4 [expr {$middle - $neck_width / 2}] $strap_top [expr {$middle + $neck_width / 2}] $spine_top
    if {$column == 0} {set spine_left $left}
    set spine_right $right
}
rect metal4 $spine_left $spine_bottom $spine_right $spine_top

# bottom plates: a metal3 stub from each plate into its channel, a metal2 track down the
# channel and a metal3 bus below the array
# Stubs from the left column sit above the row's centre and those from the right below it,
# so the two never meet.
foreach {group units} $groups {set bus_right($group) 0}
for {set pair 0} {$pair < $columns / 2} {incr pair} {
    foreach group $tracks($pair) {
        set track_x($group) [expr {$channel_left($pair) + $track_margin + [lsearch $tracks($pair) $group] * $track_pitch}]
        set track_top($group) 0
    }
    foreach column [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] side {1 -1} {
        set plate_edge [feature_x $column $plate_half_width]
        for {set row 0} {$row < $rows} {incr row} {
            set group $group_at([list $column $row])
            if {$group eq ""} continue
            set x $track_x($group)
            set y [expr {$row_y($row) + 0.9 * $side}]
            rect metal3 [expr {min($plate_edge, $x) - 0.165}] [expr {$y - 0.165}] \
                [expr {max($plate_edge, $x) + 0.165}] [expr {$y + 0.165}]
            via2 $x $y
            set track_top($group) [expr {max($track_top($group), $y)}]
        }
    }
    foreach group $tracks($pair) {
        set x $track_x($group)
        rect metal2 [expr {$x - 0.14}] [expr {$bus_y($group) - 0.19}] [expr {$x + 0.14}] [expr {$track_top($group) + 0.19}]
        via2 $x $bus_y($group)
        set bus_right($group) [expr {max($bus_right($group), $x + 0.165)}]
    }
}
set bus_left [feature_x -1 $plate_half_width]
foreach {group units} $groups {
    rect metal3 $bus_left [expr {$bus_y($group) - $bus_width / 2}] $bus_right($group) [expr {$bus_y($group) + $bus_width / 2}]
}

# ports in the schematic's order, labelled on their own metal
set label_at(TOP) [list metal4 [expr {($spine_left + $spine_right) / 2 - 0.5}] $spine_bottom [expr {($spine_left + $spine_right) / 2 + 0.5}] $spine_top]
foreach {group units} $groups {
    set label_at($group) [list metal3 $bus_left [expr {$bus_y($group) - $bus_width / 2}] [expr {$bus_left + 1.0}] [expr {$bus_y($group) + $bus_width / 2}]]
}
set x1 [feature_x -1 $strip_right]
set label_at(VSSA) [list metal4 $x1 [expr {$row_y(-1) - $pad_half_height}] [expr {$x1 + 1.0}] [expr {$row_y(-1) + $pad_half_height}]]
set index 1
foreach name $ports {
    lassign $label_at($name) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    # port NAME make stops batch Magic, so the new label is selected and made a port
    select clear
    select area label
    port make $index
    select clear
    incr index
}

puts "revtap_cdac: [format %.2f $width] x [format %.2f $height] um, [array size count] groups"
foreach {group units} $groups {
    if {$count($group) != $units} {error "$group has $count($group) units, not $units"}
}
save revtap_cdac
gds write revtap_cdac.gds
quit -noprompt
