set output build/layout/dac_array.gds

set pitch_x 30.0
set pitch_y 15.0
set line_pitch 0.9
set track_pitch 0.6

# unit placement on the inner 4 x 4, row 0 at the bottom. P and N form a checkerboard with
# a common centroid, each N unit mirrors its P unit across the vertical axis, each side's
# pairs (0,1) (2,3) (4,5) (6,S) are point-symmetric about the centre, and the spares sit
# next to the centre.
set placement {
    {P0 N2 P2 N0}
    {N4 PS NS P4}
    {P5 N6 P6 N5}
    {N1 P3 N3 P1}
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# getcell puts the lower left of the cell's bounding box at the box, so place by origin
proc place {cell x y name {orient 0}} {
    lassign [dict get $::extent $cell] x1 y1 x2 y2
    if {$orient == 90} {
        set x [expr {$x + $y1}]
        set y [expr {$y - $x2}]
    } else {
        set x [expr {$x + $x1}]
        set y [expr {$y + $y1}]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient
    identify $name
}

# a channel holds lines -2 to 10, the top-plate lines at 1, 3, 5 and 7 and VSS elsewhere.
# The two extra VSS lines beyond each edge give the outer top-plate lines the same
# surroundings as the inner ones (without them the outer lines read 0.1 fF high).
proc line_x {column index} {
    return [expr {$column * $::pitch_x - 8.325 - (10 - $index) * $::line_pitch}]
}

proc track_x {column index} {
    return [expr {$column * $::pitch_x + 7.4 + $index * $::track_pitch}]
}

cellname create dac_array
load dac_array
set unit [magic::gencell_makecell sg13g2::cap_cmim w 12.33 l 12.33]
set switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 1.0 nf 1 topc 1 botc 0]
units microns
foreach cell [list $unit $switch] {
    load $cell
    select top cell
    dict set extent $cell [box values]
}
load dac_array

set bar_low 83.0
set bar_high 84.0
set line_end -8.91
set switch_y -9.5
set vmeas_low -11.6
set vmeas_high -11.2
set tap_low -15.4
set tap_high -14.8
set port_low -17.0

# units and dummies, with their top-plate and bottom-plate stubs
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set active [expr {$row >= 1 && $row <= 4 && $column >= 1 && $column <= 4}]
        if {$active} {
            set name [lindex $placement [expr {$row - 1}] [expr {$column - 1}]]
            set top_line [expr {2 * ($row - 1) + 1}]
            set bottom_track [expr {$row - 1}]
            set instance XC$name
        } else {
            set top_line 0
            set bottom_track 4
            set instance XCD${row}_$column
        }
        place $unit $x $y $instance

        # top plate: TopMetal1 out past the bottom plate, a via stack down to Metal2,
        # and a stub across the whole channel so that every unit's stub is the same
        rect m6 [expr {$x - 8.305}] [expr {$y - 0.82}] [expr {$x - 5.5}] [expr {$y + 0.82}]
        via via5 [expr {$x - 7.675}] $y 0.31
        rect m4 [expr {$x - 7.875}] [expr {$y - 0.2}] [expr {$x - 7.475}] [expr {$y + 0.2}]
        rect m3 [expr {$x - 7.875}] [expr {$y - 0.2}] [expr {$x - 7.475}] [expr {$y + 0.2}]
        via via4 [expr {$x - 7.675}] $y
        via via3 [expr {$x - 7.675}] $y
        via via2 [expr {$x - 7.675}] $y
        rect m2 [expr {[line_x $column -2] - 0.15}] [expr {$y - 0.15}] [expr {$x - 7.475}] [expr {$y + 0.15}]
        via via2 [line_x $column $top_line] $y

        # bottom plate: Metal5 stub across the whole track group, Via4 kept 0.81 um from the MIM
        rect m5 [expr {$x + 6.7}] [expr {$y - 0.3}] [expr {[track_x $column 4] + 0.25}] [expr {$y + 0.3}]
        via via4 [track_x $column $bottom_track] $y
    }
}

# channels: top-plate lines between VSS shields, and bottom-plate tracks
for {set column 0} {$column < 6} {incr column} {
    set active [expr {$column >= 1 && $column <= 4}]
    for {set index -2} {$index <= 10} {incr index} {
        set x [line_x $column $index]
        set top $bar_high
        if {$active && $index % 2 == 1 && $index >= 1 && $index <= 7} {
            set top [expr {4 * $pitch_y + 0.3}]
        }
        set bottom $line_end
        if {$active && $index == 0} {
            set bottom [expr {$tap_low + 0.1}]
        }
        rect m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    }
    for {set index 0} {$index < 5} {incr index} {
        set x [track_x $column $index]
        if {$active && $index < 4} {
            rect m4 [expr {$x - 0.15}] -1.0 [expr {$x + 0.15}] [expr {$bar_high + 2.0}]
        } else {
            rect m4 [expr {$x - 0.15}] -1.0 [expr {$x + 0.15}] $bar_high
            via via3 $x [expr {($bar_low + $bar_high) / 2}]
        }
    }
}
rect m3 [expr {[line_x 0 -2] - 0.15}] $bar_low [expr {[track_x 5 4] + 0.15}] $bar_high
pin VSS m3 [expr {[line_x 0 -2] - 0.15}] $bar_low [expr {[line_x 0 -2] + 0.15}] $bar_high

# the generator's contact pads alone are under the minimum metal areas
proc pads {x y} {
    rect m2 [expr {$x - 0.145}] [expr {$y + 0.59}] [expr {$x + 0.145}] [expr {$y + 1.15}]
    rect m2 [expr {$x - 0.145}] [expr {$y - 1.35}] [expr {$x + 0.145}] [expr {$y - 0.59}]
}

# test switches under the channels, drain up to the top-plate line, source down to vmeas
for {set column 1} {$column <= 4} {incr column} {
    for {set row 1} {$row <= 4} {incr row} {
        set name [lindex $placement [expr {$row - 1}] [expr {$column - 1}]]
        set x [line_x $column [expr {2 * ($row - 1) + 1}]]
        place $switch [expr {$x + 0.095}] $switch_y XMT$name 90
        pads $x $switch_y
        rect m1 [expr {$x - 0.105}] [expr {$switch_y + 0.54}] [expr {$x + 0.105}] [expr {$switch_y + 1.0}]
        via via2 $x [expr {$switch_y + 0.69}]
        rect m1 [expr {$x - 0.105}] $vmeas_low [expr {$x + 0.105}] [expr {$switch_y - 0.54}]
        rect m2 [expr {$x + 0.4}] $port_low [expr {$x + 0.6}] [expr {$switch_y + 0.2}]
        pin TOP_$name m3 [expr {$x - 0.15}] [expr {$line_end + 0.3}] [expr {$x + 0.15}] [expr {$line_end + 0.6}]
        pin TG_$name m2 [expr {$x + 0.4}] $port_low [expr {$x + 0.6}] [expr {$port_low + 0.2}]
        set track [track_x $column [expr {$row - 1}]]
        pin BOT_$name m4 [expr {$track - 0.15}] [expr {$bar_high + 1.7}] [expr {$track + 0.15}] [expr {$bar_high + 2.0}]
    }

    # shield down to the substrate tap
    set x [line_x $column 0]
    set y [expr {($tap_low + $tap_high) / 2}]
    via via2 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y
}

# discharge switch beside the last channel, drain up to vmeas, source down to the tap
set x [expr {[line_x 4 10] + 1.8}]
set y [expr {$tap_high + 1.8}]
place $switch [expr {$x + 0.095}] $y XMDIS 90
pads $x $y
rect m1 [expr {$x - 0.105}] [expr {$y + 0.54}] [expr {$x + 0.105}] $vmeas_high
rect m1 [expr {$x - 0.105}] $tap_low [expr {$x + 0.105}] [expr {$y - 0.54}]
rect m2 [expr {$x + 0.4}] $port_low [expr {$x + 0.6}] [expr {$y + 0.2}]
pin DIS m2 [expr {$x + 0.4}] $port_low [expr {$x + 0.6}] [expr {$port_low + 0.2}]

# vmeas line and substrate tap
set west [expr {[line_x 1 0] - 0.3}]
rect m1 [expr {[line_x 1 1] - 0.3}] $vmeas_low [expr {$x + 0.3}] $vmeas_high
pin VMEAS m1 [expr {[line_x 1 1] - 0.3}] $vmeas_low [expr {[line_x 1 1]}] $vmeas_high
rect psd $west $tap_low [expr {$x + 0.3}] $tap_high
rect psc [expr {$west + 0.07}] [expr {$tap_low + 0.07}] [expr {$x + 0.23}] [expr {$tap_high - 0.07}]

file mkdir [file dirname $output]
gds write $output
quit -noprompt
