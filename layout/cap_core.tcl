# Capacitor core layout

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds *.ext]
drc off
units internal
load cap_core -silent
puts "drawing the capacitor array"

# Array pitch and unit size
set unit 4.755
set pitch_x 6.6
set pitch_y 7.0
set track_pitch 0.55

# Keep the units' top-plate contacts well inside the MIM, because the TopMetal1 edge couples to the
# margin of the unit's own Metal5 plate and adds to the top-plate load
set unit_contact 2.0

# Work in the internal grid of 5 nm to avoid rounding slips
proc snap {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y size} {
    set left [snap [expr {$x - $size / 2.0}]]
    set bottom [snap [expr {$y - $size / 2.0}]]
    set width [snap $size]
    box values $left $bottom [expr {$left + $width}] [expr {$bottom + $width}]
    paint $layer
}

# Draw a via with each metal extended along its own run (h or v)
proc via {cut lower lower_run upper upper_run x y} {
    foreach {layer run} [list $lower $lower_run $upper $upper_run] {
        set half_x [expr {$run eq "h" ? 0.15 : 0.11}]
        set half_y [expr {$run eq "h" ? 0.11 : 0.15}]
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    square $cut $x $y 0.2
}

proc column_x {column} {
    return [expr {$column * $::pitch_x}]
}

# Piece rows are spread by 1 um to weaken the coupling between the pieces' bottom plates, and the two
# CDAC sides are kept 3 um further apart to weaken the coupling between TOPP and TOPN
proc row_y {row} {
    set y [expr {$row * $::pitch_y + min($row, $::piece_rows) * 1.0}]
    if {$row >= $::piece_rows + 5} {
        set y [expr {$y + $::side_gap}]
    }
    return $y
}

# Rows bottom to top, named by their top-plate net: the N stack's pieces, the P stack's pieces, a row of
# dummies, then the CDAC's P and N sides. The two stacks meet in one pair of rows only, where both plates
# of each row sit at the same level of their stacks, because a coupling across the stacks raises the
# passive gain. Every piece row's top plate is a middle node of a stack, which carries charge to a gate
# without passing a top plate, so the dummy row keeps the switching CDAC bottom plates away from the
# pieces: next to the P side's first row, A1 caught 0.35 fF from them, and a Metal5 shield strip between
# the rows took only a third of that away.
set row_top {B3 A4 A4 B3 A1 B2 B2 A1 VSS TOPP TOPP TOPP TOPP TOPN TOPN TOPN TOPN}
set side_gap 3.0
set piece_bottom {A1 B1 B2 A2 B3 A3 A4 B4}
set columns 20
set rows 17
set piece_rows 8
set shield_row 8

proc place {row column kind size bottom} {
    set ::cell($row,$column) [list $kind $size $bottom]
}

proc is_piece_row {row} {
    return [dict exists $::piece_bottom [lindex $::row_top $row]]
}

# Dummy ring
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            place $row $column dummy $unit VSS
        }
    }
}

# Pieces: 18 units a row, the two pieces of a stack in rows mirrored about the centre of its four rows
for {set row 0} {$row < $piece_rows} {incr row} {
    set bottom [dict get $piece_bottom [lindex $row_top $row]]
    place $row 0 dummy $unit VSS
    place $row [expr {$columns - 1}] dummy $unit VSS
    for {set column 1} {$column < $columns - 1} {incr column} {
        place $row $column unit $unit $bottom
    }
}

# The dummy row between the pieces and the CDAC
for {set column 0} {$column < $columns} {incr column} {
    place $shield_row $column dummy $unit VSS
}

# Put C_B at the end of a piece row whose bottom plates share its top plate's level, on the buses' side
place 0 [expr {$columns - 1}] bypass $unit GATEN
place [expr {$piece_rows - 1}] [expr {$columns - 1}] bypass $unit GATEP

proc bottom_net {side half} {
    if {$half eq "T0"} {
        return VSS
    }
    return "B${side}$half"
}

# CDAC halves of one side in its own four rows, every unit pair mirrored through their centre
proc place_side {side first trim} {
    set last [expr {$::columns - 1}]
    set outer $first
    set inner [expr {$first + 1}]
    set outer_mirror [expr {$first + 3}]
    set inner_mirror [expr {$first + 2}]

    # End the outer rows with dummies
    foreach row [list $outer $outer_mirror] {
        place $row 0 dummy $::unit VSS
        place $row $last dummy $::unit VSS
    }

    # Put weight 16 and the single cmims of weights 8 to 1 and the terminations at the centre
    set singles {
        9 {unit {4.75 4.755} A5 unit {4.75 4.755} B5}
        10 {small 3.32 A4 small 3.32 B4}
        8 {small 2.305 A3 small 2.305 B3}
        11 {small 1.57 A2 small 1.57 B2}
        7 {small 1.15 A1 small 1.15 B1}
        12 {small 1.15 A0 small 1.15 T0}
    }
    dict for {column pair} $singles {
        lassign $pair kind_a size_a half_a kind_b size_b half_b
        place $inner $column $kind_a $size_a [bottom_net $side $half_a]
        place $inner_mirror [expr {$last - $column}] $kind_b $size_b [bottom_net $side $half_b]
    }

    # List the unit pairs by distance from the centre
    set pairs {}
    for {set column 1} {$column < $last} {incr column} {
        lappend pairs [list $outer $column $outer_mirror [expr {$last - $column}]]
    }
    for {set column 0} {$column <= $last} {incr column} {
        if {$column < 7 || $column > 12} {
            lappend pairs [list $inner $column $inner_mirror [expr {$last - $column}]]
        }
    }
    set ranked {}
    foreach pair $pairs {
        lassign $pair row column
        set dx [expr {($column - ($::columns - 1) / 2.0) * $::pitch_x}]
        set dy [expr {($row - $first - 1.5) * $::pitch_y}]
        lappend ranked [list [expr {hypot($dx, $dy)}] $pair]
    }
    set ranked [lsort -real -index 0 $ranked]

    # Deal the pairs to the halves in proportion to their size, so every weight spans the array
    set share {A10 8 B10 8 A9 4 B9 4 A8 2 B8 2 A7 1 B7 1 A6 1 B6 1}
    set dealt [dict map {half count} $share {expr 0}]
    set index 0
    foreach entry $ranked {
        incr index
        set best ""
        set best_lag -1e9
        dict for {half count} $share {
            set lag [expr {$index * $count / 32.0 - [dict get $dealt $half]}]
            if {[dict get $dealt $half] < $count && $lag > $best_lag + 1e-9} {
                set best $half
                set best_lag $lag
            }
        }
        dict incr dealt $best
        lassign [lindex $entry 1] row_a column_a row_b column_b
        set size $::unit
        if {[dict get $dealt $best] == 1 && [dict exists $trim $best]} {
            set size [dict get $trim $best]
        }
        place $row_a $column_a unit $size [bottom_net $side $best]
        place $row_b $column_b unit $size [bottom_net $side $best]
    }
}

# Trim the first pair of some halves by a few nm (width and height), to even out the fringe and the
# coupling to the other side that each half carries in the extracted core against the LSB array
place_side P 9 {A10 {4.775 4.78} B10 {4.77 4.77} A9 {4.775 4.77} B9 {4.775 4.77} A8 {4.765 4.755}
    B8 {4.76 4.755} A7 {4.76 4.755} A6 {4.76 4.755} B6 {4.76 4.755}}
place_side N 13 {A10 {4.775 4.775} B10 {4.765 4.765} A9 {4.775 4.765} B9 {4.77 4.77}
    A8 {4.76 4.755} A7 {4.76 4.755} A6 {4.76 4.755} B6 {4.76 4.755}}

# Give each CDAC cell of a column its own Metal4 track, run up under the cells above it
for {set column 0} {$column < $columns} {incr column} {
    set track 0
    for {set row $piece_rows} {$row < $rows} {incr row} {
        lassign $cell($row,$column) kind
        if {$kind in {unit small}} {
            set track_of($row,$column) [expr {[column_x $column] - 0.3 + $track * $track_pitch}]
            incr track
        }
    }
}

# Draw every capacitor: Metal5 plate with a via tab, MIM and its contact
proc draw_capacitor {row column} {
    lassign $::cell($row,$column) kind size bottom
    lassign $size width height
    if {$height eq ""} {
        set height $width
    }
    set size $width
    set x [column_x $column]
    set y [row_y $row]
    set center_x [expr {$x + $::unit / 2.0}]
    set center_y [expr {$y + $::unit / 2.0}]
    set half [expr {$size / 2.0}]
    set mim_left [expr {[snap [expr {$center_x - $width / 2.0}]] / 200.0}]
    set mim_bottom [expr {[snap [expr {$center_y - $height / 2.0}]] / 200.0}]
    if {$kind eq "small"} {
        set track_x $::track_of($row,$column)
        set plate_left [expr {$center_x - $half - 0.61}]
        set plate_right [expr {$center_x + $half + 0.61}]
        rect m5 $plate_left [expr {$y - 1.1}] $plate_right [expr {$center_y + $half + 0.61}]
        rect m5 [expr {min($track_x - 0.15, $plate_left)}] [expr {$y - 1.1}] \
            [expr {max($track_x + 0.15, $plate_right)}] [expr {$y - 0.8}]
        set contact [expr {max(1.14, $size - 1.2)}]
    } elseif {$kind eq "unit" && [is_piece_row $row] && $column != $::columns - 2} {
        rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $::unit + 0.6}] [expr {$y + $::unit + 0.6}]
        set contact [expr {$::unit - 1.2}]
    } else {
        rect m5 [expr {$mim_left - 0.6}] [expr {$y - 1.1}] [expr {$mim_left + $width + 0.6}] \
            [expr {$mim_bottom + $height + 0.6}]
        set contact [expr {$::unit - 1.2}]
    }
    if {$kind eq "bypass"} {
        rect m5 [expr {$x + 4.5}] [expr {$y - 1.7}] [expr {$x + $::unit + 0.6}] [expr {$y - 1.0}]
    }
    if {$kind in {unit bypass}} {
        set contact $::unit_contact
    }
    rect mimcap $mim_left $mim_bottom [expr {$mim_left + $width}] [expr {$mim_bottom + $height}]
    square mimcc $center_x $center_y $contact
    if {$contact < 1.7} {
        square m6 $center_x $center_y 1.7
    }
    set ::contact_size($row,$column) $contact
}

for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        draw_capacitor $row $column
    }
}

# Join TopMetal1 between neighbours of one top net, and Metal5 between neighbours of one bottom net
proc top_net {row column} {
    lassign $::cell($row,$column) kind size bottom
    if {$kind eq "dummy"} {
        return VSS
    }
    if {$kind eq "bypass"} {
        return [string map {GATE TOP} $bottom]
    }
    return [lindex $::row_top $row]
}

proc join_sideways {row column} {
    set next [expr {$column + 1}]
    set x [column_x $column]
    set y [row_y $row]
    set center_y [expr {$y + $::unit / 2.0}]
    set center_x [expr {$x + $::unit / 2.0}]
    set right [expr {$center_x + $::contact_size($row,$column) / 2.0 - 0.1}]
    set left [expr {$center_x + $::pitch_x - $::contact_size($row,$next) / 2.0 + 0.1}]
    if {[top_net $row $column] eq [top_net $row $next]} {
        rect m6 $right [expr {$center_y - 0.83}] $left [expr {$center_y + 0.83}]
    }
    lassign $::cell($row,$column) kind_a size_a bottom_a
    lassign $::cell($row,$next) kind_b size_b bottom_b
    if {$kind_a eq "dummy" && $kind_b eq "dummy"} {
        rect m5 [expr {$x + $::unit + 0.5}] [expr {$y - 1.1}] [expr {$x + $::pitch_x - 0.5}] [expr {$y + $::unit + 0.6}]
    } elseif {$row >= 0 && $row < $::rows && [is_piece_row $row] && $bottom_a eq $bottom_b} {
        rect m5 [expr {$x + $::unit + 0.5}] [expr {$y - 0.6}] [expr {$x + $::pitch_x - 0.5}] [expr {$y + $::unit + 0.6}]
    }
}

proc join_upwards {row column} {
    set x [column_x $column]
    set y [row_y $row]
    set center_x [expr {$x + $::unit / 2.0}]
    set center_y [expr {$y + $::unit / 2.0}]
    rect m6 [expr {$center_x - 0.83}] [expr {$center_y + $::contact_size($row,$column) / 2.0 - 0.1}] \
        [expr {$center_x + 0.83}] [expr {[row_y [expr {$row + 1}]] + $::unit / 2.0 - $::contact_size([expr {$row + 1}],$column) / 2.0 + 0.1}]
    rect m5 [expr {$x - 0.6}] [expr {$y + $::unit + 0.5}] [expr {$x + $::unit + 0.6}] [expr {[row_y [expr {$row + 1}]] - 1.0}]
}

for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column < $columns} {incr column} {
        join_sideways $row $column
    }
}
foreach column [list -1 $columns] {
    for {set row -1} {$row < $rows} {incr row} {
        join_upwards $row $column
    }
}

# Channels: a PMOS row, a Metal3 track per net and an NMOS row. The CDAC's lies above the array and
# the network's below it. Nets used by the PMOS alone come first, so the two risers of one slot never
# overlap.
set dac_tracks {VREF VDDA}
foreach prefix {BPA BPB BNA BNB DPB DNB DP DN} {
    for {set bit 10} {$bit >= 0} {incr bit -1} {
        if {$bit > 0 || $prefix in {BPA BNA DP DN}} {
            lappend dac_tracks $prefix$bit
        }
    }
}
lappend dac_tracks VSS
set network_tracks {VDDA GRX INT_OFF STACK_OFF EQ_OFF GRST_OFF {} {}
    TOPP {} B1 {} A3 {} TOPN {} {} A1 {} B2 {} B3 {} A4 {} {} A2 {} GATEP {} GATEN {} B4 {} {}
    INT STACK GRST EQ INTB STACKB EQB GRSTB INT_ON STACK_ON EQ_ON GRST_ON VSS}

set array_top [expr {[row_y $rows] + $unit + 0.6}]
set array_bottom [expr {[row_y -1] - 1.1}]
foreach {block tracks edge direction} [list dac $dac_tracks $array_top 1 network $network_tracks $array_bottom -1] {
    set row_pmos($block) [expr {$edge + $direction * 4.0}]
    set index 0
    foreach net $tracks {
        if {$net ne ""} {
            set track_y($block,$net) [expr {$row_pmos($block) + $direction * (3.4 + $index * $track_pitch)}]
        }
        incr index
    }
    set row_nmos($block) [expr {$row_pmos($block) + $direction * (3.4 + ($index - 1) * $track_pitch + 3.0)}]
    set direction_of($block) $direction
}

# Drop the CDAC bottom plates on their column tracks
foreach key [array names track_of] {
    lassign [split $key ,] row column
    set x $track_of($key)
    set y [expr {[row_y $row] - 0.95}]
    via via4 m4 v m5 v $x $y
    lappend metal4_drops(dac,[lindex $cell($key) 2]) [list $x $y]
}

# Take the pieces and C_B out sideways on Metal3. The long Metal4 lines down to the channel are 1 um
# apart, and the lines of the top-plate level are kept 4 um from those of the gate level, because a
# coupling between the two adds to C_B.
set side_line {B1 139.0 A3 140.0 A2 144.0 GATEP 145.0 B4 146.0 GATEN 147.0}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign $cell($row,$column) kind size net
        if {$kind eq "bypass" || ([is_piece_row $row] && $column == $columns - 2)} {
            set x [expr {[column_x $column] + 4.9}]
            set y [expr {[row_y $row] - ($kind eq "bypass" ? 1.55 : 0.95)}]
            set line_x [dict get $side_line $net]
            via via4 m4 h m5 h $x $y
            rect m4 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.65}] [expr {$y + 0.11}]
            via via3 m3 h m4 h [expr {$x + 0.5}] $y
            rect m3 [expr {min($x + 0.35, $line_x - 0.15)}] [expr {$y - 0.11}] [expr {max($x + 0.65, $line_x + 0.15)}] [expr {$y + 0.11}]
            via via3 m3 h m4 v $line_x $y
            if {![info exists side_top($net)] || $y > $side_top($net)} {
                set side_top($net) $y
            }
        }
    }
}
foreach {net line_x} $side_line {
    lappend metal4_drops(network,$net) [list $line_x $side_top($net)]
}

# Tie the dummy ring to VSS at its upper left corner, top plates through TopVia1
set corner_x [column_x -1]
set corner_y [row_y $rows]
rect m5 [expr {$corner_x - 2.6}] [expr {$corner_y - 1.1}] [expr {$corner_x - 0.5}] [expr {$corner_y + $unit + 0.6}]
rect m6 [expr {$corner_x - 2.6}] [expr {$corner_y + 0.6}] [expr {$corner_x + 1.0}] [expr {$corner_y + $unit - 0.6}]
square m5 [expr {$corner_x - 1.6}] [expr {$corner_y + $unit / 2.0}] 0.9
square via5 [expr {$corner_x - 1.6}] [expr {$corner_y + $unit / 2.0}] 0.62
via via4 m4 v m5 v [expr {$corner_x - 1.6}] [expr {$corner_y + $unit + 0.3}]
lappend metal4_drops(dac,VSS) [list [expr {$corner_x - 1.6}] [expr {$corner_y + $unit + 0.3}]]

# Join the supplies of the two channels on the left of the array
foreach {net x} {VSS -9.4 VDDA -10.4} {
    lappend metal4_drops(dac,$net) [list $x $track_y(network,$net)]
    lappend metal4_drops(network,$net) [list $x $track_y(network,$net)]
}

# Top-plate buses on TopMetal2, run straight down to their track, where a via stack reaches Metal3
# beside the bus. The pieces' buses join their rows inside the array. The rows of TOPP and of TOPN are
# joined by a strap over their own units and leave the array on one stub at the side's lowest row. Both
# buses run down on the right, next to the switches, to keep their channel tracks short.
set buses {A1 14 B2 15 B3 16 A4 17 TOPP outside TOPN outside}
set outside_x {TOPP 153.0 TOPN 164.0}
set drawn_buses {}
dict for {net column} $buses {
    set highest -1e9
    if {$column eq "outside"} {
        set x [dict get $outside_x $net]
    } else {
        set x [expr {[column_x $column] + $unit / 2.0}]
    }
    set strap {}
    for {set row 0} {$row < $rows} {incr row} {
        if {[lindex $row_top $row] ne $net} {
            continue
        }
        set y [expr {[row_y $row] + $unit / 2.0}]
        if {$column ne "outside"} {
            set highest [expr {max($highest, $y)}]
            square via6 $x $y 1.9
            continue
        }
        if {$strap eq ""} {
            set end [expr {$columns - 1}]
            while {[lindex $cell($row,$end) 0] eq "dummy"} {
                incr end -1
            }
            set strap_x [expr {[column_x $end] + $unit / 2.0}]
            set strap $y
            set highest $y
            rect m7 [expr {min($x, $strap_x) - 1.0}] [expr {$y - 1.0}] [expr {max($x, $strap_x) + 1.0}] [expr {$y + 1.0}]
        }
        square via6 $strap_x $y 1.9
        rect m7 [expr {$strap_x - 1.0}] [expr {$strap - 1.0}] [expr {$strap_x + 1.0}] [expr {$y + 1.0}]
    }
    if {$column eq "outside"} {
        set end [expr {$columns - 1}]
        for {set row 0} {$row < $piece_rows} {incr row} {
            lassign $cell($row,$end) kind size bottom
            if {$kind eq "bypass" && [string map {GATE TOP} $bottom] eq $net} {
                set end_x [expr {[column_x $end] + $unit / 2.0}]
                set y [expr {[row_y $row] + $unit / 2.0}]
                square via6 $end_x $y 1.9
                set highest [expr {max($highest, $y)}]
                set start $end_x

                # Pass under a bus drawn before on a TopMetal1 jumper
                foreach other $drawn_buses {
                    if {$other > $end_x && $other < $x} {
                        rect m7 [expr {$start - 1.0}] [expr {$y - 1.0}] [expr {$other - 3.0}] [expr {$y + 1.0}]
                        square via6 [expr {$other - 4.0}] $y 1.9
                        rect m6 [expr {$other - 4.95}] [expr {$y - 0.95}] [expr {$other + 4.95}] [expr {$y + 0.95}]
                        square via6 [expr {$other + 4.0}] $y 1.9
                        set start [expr {$other + 4.0}]
                    }
                }
                rect m7 [expr {$start - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            }
        }
    }
    set y $track_y(network,$net)
    rect m7 [expr {$x - 1.0}] [expr {$y - 0.95}] [expr {$x + 1.0}] [expr {$highest + 0.95}]
    square via6 $x $y 1.9
    rect m6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 2.1}] [expr {$y + 0.95}]
    rect m5 [expr {$x + 0.85}] [expr {$y - 0.45}] [expr {$x + 1.85}] [expr {$y + 0.45}]
    square via5 [expr {$x + 1.4}] $y 0.62
    via via4 m4 h m5 h [expr {$x + 1.0}] $y
    rect m4 [expr {$x + 0.85}] [expr {$y - 0.11}] [expr {$x + 2.05}] [expr {$y + 0.11}]
    via via3 m3 h m4 h [expr {$x + 1.9}] $y
    lappend track_points(network,$net) [expr {$x + 1.9}]
    if {$column eq "outside"} {
        lappend drawn_buses $x
    }
}

# Device pairs, a PMOS and an NMOS sharing one slot, each as w drain gate source. The switches are
# ordered so that neighbouring slots meet on one net, or on two nets of one level of the stacks.
set switch_pairs {
    {1 INTB INT VDDA 0.5 INTB INT VSS}
    {2 INT_ON INTB VDDA 1 INT_ON INTB VSS}
    {0.6 INT_OFF INT_ON VDDA 0.3 INT_OFF INT_ON VSS}
    {1 STACKB STACK VDDA 0.5 STACKB STACK VSS}
    {2 STACK_ON STACKB VDDA 1 STACK_ON STACKB VSS}
    {0.6 STACK_OFF STACK_ON VDDA 0.3 STACK_OFF STACK_ON VSS}
    {1 EQB EQ VDDA 0.5 EQB EQ VSS}
    {2 EQ_ON EQB VDDA 1 EQ_ON EQB VSS}
    {0.6 EQ_OFF EQ_ON VDDA 0.3 EQ_OFF EQ_ON VSS}
    {1 GRSTB GRST VDDA 0.5 GRSTB GRST VSS}
    {1 GRX INT_ON VDDA 0.5 GRST_ON INT_ON VSS}
    {1 GRST_ON GRSTB GRX 0.5 GRST_ON GRSTB VSS}
    {1 GRST_OFF GRST_ON VDDA 0.5 GRST_OFF GRST_ON VSS}
    {2 A2 STACK_OFF GATEP 1 A2 STACK_ON GATEP}
    {1 GATEP GRST_OFF TOPP 0.5 GATEP GRST_ON TOPP}
    {2 TOPP INT_OFF A1 1 TOPP INT_ON A1}
    {2 A1 STACK_OFF B2 1 A1 STACK_ON B2}
    {2 B2 INT_OFF TOPN 1 B2 INT_ON TOPN}
    {2 TOPN INT_OFF B1 1 TOPN INT_ON B1}
    {2 B1 STACK_OFF TOPP 1 B1 STACK_ON TOPP}
    {2 TOPP INT_OFF A2 1 TOPP INT_ON A2}
    {2 GATEN STACK_OFF B4 1 GATEN STACK_ON B4}
    {2 B4 INT_OFF TOPN 1 B4 INT_ON TOPN}
    {1 TOPN GRST_OFF GATEN 0.5 TOPN GRST_ON GATEN}
    {2 TOPN EQ_OFF TOPP 1 TOPN EQ_ON TOPP}
    {2 TOPP INT_OFF A3 1 TOPP INT_ON A3}
    {2 A3 STACK_OFF TOPN 1 A3 STACK_ON TOPN}
    {2 TOPN INT_OFF B3 1 TOPN INT_ON B3}
    {2 B3 STACK_OFF A4 1 B3 STACK_ON A4}
    {2 A4 INT_OFF TOPP 1 A4 INT_ON TOPP}
}
set inverter_pairs {}
for {set bit 10} {$bit >= 1} {incr bit -1} {
    lappend inverter_pairs [list 0.6 DPB$bit DP$bit VDDA 0.3 DPB$bit DP$bit VSS]
    lappend inverter_pairs [list 0.6 DNB$bit DN$bit VDDA 0.3 DNB$bit DN$bit VSS]
}
set driver_width {10 4 9 2 8 1 7 0.6 6 0.6 5 0.6 4 0.3 3 0.3 2 0.3 1 0.3 0 0.3}
set driver_pairs {}
dict for {bit width} $driver_width {
    set half [expr {$width / 2.0}]
    set inputs [list BPA$bit DP$bit BNA$bit DN$bit]
    if {$bit > 0} {
        lappend inputs BPB$bit DNB$bit BNB$bit DPB$bit
    }
    foreach {plate input} $inputs {
        lappend driver_pairs [list $width $plate $input VREF $half $plate $input VSS]
    }
}

# Generate each device size once, and note where its terminals are
proc device_cell {kind width contact} {
    set width [format %g $width]
    set name "${kind}_[string map {. p} $width]_$contact"
    if {[info exists ::pins($name)]} {
        return $name
    }
    load $name -silent
    set top [expr {$contact eq "top"}]
    set parameters [dict merge [sg13g2::sg13_lv_${kind}_defaults] [list w $width l 0.13 nf 1 guard 0 \
        topc $top botc [expr {!$top}] full_metal 0 viasrc 0 viadrn 0 viagate 0 doports 1]]
    sg13g2::sg13_lv_${kind}_draw $parameters
    set pins {}
    foreach pin {D S G} {
        findlabel $pin
        lassign [box values] x1 y1 x2 y2
        dict set pins $pin [list [expr {round(($x1 + $x2) / 2.0) / 200.0}] [expr {round(($y1 + $y2) / 2.0) / 200.0}]]
    }
    set ::pins($name) $pins
    lappend ::device_cells $name
    load cap_core
    return $name
}

# Place a device and bring its terminals to Metal2, gate toward the channel; NMOS sources on VSS go
# straight to the substrate tap strip in Metal1
proc place_device {block kind x y drain gate source width tap_y} {
    set toward [expr {$kind eq "pmos" ? $::direction_of($block) : -$::direction_of($block)}]
    set contact [expr {$toward > 0 ? "top" : "bottom"}]
    set name [device_cell $kind $width $contact]
    box values 0 0 0 0
    getcell $name child 0 0 parent [snap $x] [snap $y]
    foreach {pin net side} [list D $drain -1 S $source 1] {
        lassign [dict get $::pins($name) $pin] pin_x pin_y
        set via_x [expr {$x + $side * 0.75}]
        set via_y [expr {$y + $pin_y}]
        rect m1 [expr {min($via_x, $x + $pin_x)}] [expr {$via_y - 0.1}] [expr {max($via_x, $x + $pin_x)}] [expr {$via_y + 0.1}]
        if {$kind eq "nmos" && $net eq "VSS"} {
            rect m1 [expr {$via_x - 0.09}] [expr {min($tap_y, $via_y - 0.1)}] [expr {$via_x + 0.09}] [expr {max($tap_y, $via_y + 0.1)}]
            continue
        }
        via via1 m1 h m2 v $via_x $via_y
        lappend ::risers($block,$net) [list $via_x $via_y]
    }
    lassign [dict get $::pins($name) G] pin_x pin_y
    set gate_x [expr {$x + $pin_x}]
    set gate_y [expr {$y + $pin_y}]
    set via_y [expr {$gate_y + $toward * 0.5}]
    rect m1 [expr {$gate_x - 0.09}] [expr {min($gate_y, $via_y)}] [expr {$gate_x + 0.09}] [expr {max($gate_y, $via_y)}]
    via via1 m1 v m2 v $gate_x $via_y
    lappend ::risers($block,$gate) [list $gate_x $via_y]
}

# Place the devices: CDAC inverters and drivers above the array, the network's switches below it
puts "placing the switches and drivers"
set groups {}
foreach {block supply first_x slot_pitch pairs} [list dac VDDA -6.0 2.0 $inverter_pairs dac VREF 40.0 2.0 $driver_pairs \
        network VDDA 60.0 3.0 $switch_pairs] {
    set direction $direction_of($block)
    set tap_y [expr {$row_nmos($block) + $direction * 1.8}]
    set x $first_x
    foreach pair $pairs {
        lassign $pair pmos_width pmos_drain pmos_gate pmos_source nmos_width nmos_drain nmos_gate nmos_source
        place_device $block pmos $x $row_pmos($block) $pmos_drain $pmos_gate $pmos_source $pmos_width $tap_y
        place_device $block nmos $x $row_nmos($block) $nmos_drain $nmos_gate $nmos_source $nmos_width $tap_y
        set x [expr {$x + $slot_pitch}]
    }
    lappend groups [list $block $supply $first_x [expr {$x - $slot_pitch}] $tap_y]
}

# Wells with their tap strips on the side away from the channel: an n-well per PMOS group, substrate
# strips beyond the NMOS
foreach group $groups {
    lassign $group block supply left right tap_y
    set direction $direction_of($block)
    set y $row_pmos($block)
    set well_tap [expr {$y - $direction * 2.95}]
    rect nwell [expr {$left - 2.0}] [expr {$y - $direction * 3.5}] [expr {$right + 1.2}] [expr {$y + $direction * 2.7}]
    rect nsd [expr {$left - 1.6}] [expr {$well_tap - 0.15}] [expr {$right + 0.9}] [expr {$well_tap + 0.15}]
    rect m1 [expr {$left - 1.6}] [expr {$well_tap - 0.13}] [expr {$right + 0.9}] [expr {$well_tap + 0.13}]
    rect nsc [expr {$left - 1.53}] [expr {$well_tap - 0.08}] [expr {$right + 0.83}] [expr {$well_tap + 0.08}]
    via via1 m1 h m2 v [expr {$left - 1.25}] $well_tap
    lappend risers($block,$supply) [list [expr {$left - 1.25}] $well_tap]
    rect psd [expr {$left - 1.6}] [expr {$tap_y - 0.15}] [expr {$right + 1.0}] [expr {$tap_y + 0.15}]
    rect m1 [expr {$left - 1.6}] [expr {$tap_y - 0.13}] [expr {$right + 1.0}] [expr {$tap_y + 0.13}]
    rect psc [expr {$left - 1.53}] [expr {$tap_y - 0.08}] [expr {$right + 0.93}] [expr {$tap_y + 0.08}]
    via via1 m1 h m2 v [expr {$left - 1.25}] $tap_y
    lappend risers($block,VSS) [list [expr {$left - 1.25}] $tap_y]
}

# Draw the channels: Metal2 risers from the devices and Metal4 drops from the array onto the tracks
puts "wiring the channels"
foreach {block tracks} [list dac $dac_tracks network $network_tracks] {
    foreach net $tracks {
        if {$net eq ""} {
            continue
        }
        set y $track_y($block,$net)
        set points {}
        if {[info exists track_points($block,$net)]} {
            set points $track_points($block,$net)
        }
        if {[info exists risers($block,$net)]} {
            foreach point $risers($block,$net) {
                lassign $point x start
                rect m2 [expr {$x - 0.11}] [expr {min($start, $y)}] [expr {$x + 0.11}] [expr {max($start, $y)}]
                via via2 m2 v m3 h $x $y
                lappend points $x
            }
        }
        if {[info exists metal4_drops($block,$net)]} {
            foreach point $metal4_drops($block,$net) {
                lassign $point x start
                rect m4 [expr {$x - 0.11}] [expr {min($start, $y)}] [expr {$x + 0.11}] [expr {max($start, $y)}]
                via via3 m3 h m4 v $x $y
                lappend points $x
            }
        }
        set points [lsort -real $points]
        set left [lindex $points 0]
        set right [expr {max([lindex $points end], $left + 0.7)}]
        rect m3 [expr {$left - 0.15}] [expr {$y - 0.11}] [expr {$right + 0.15}] [expr {$y + 0.11}]
        set track_left($block,$net) $left
    }
}

# Label every port on its track
set ports {network TOPP network TOPN network GATEP network GATEN network INT network STACK network GRST
    network EQ dac VREF dac VDDA dac VSS}
for {set bit 10} {$bit >= 0} {incr bit -1} {
    lappend ports dac DP$bit dac DN$bit
}
foreach {block net} $ports {
    square m3 $track_left($block,$net) $track_y($block,$net) 0.2
    label $net c m3
    port make
}

# Write the cell, its devices and the GDS
select top cell
puts "cap_core spans [lmap value [box values] {expr {$value / 200.0}}] um"
writeall force cap_core {*}$device_cells
gds write cap_core
puts "wrote build/layout/cap_core.mag and cap_core.gds"
quit -noprompt
