# ARRAY GEOMETRY
namespace eval capacitors {
    variable pitch_x 8.3
    variable pitch_y 7.0
    variable width 24.9
    variable row_base 1.0               ;# keeps the capm 1.2 from the band-side edge
    variable bucket_rows {A B B A A B B A A B B A A B B A A B}
    variable height 140.25              ;# 20 rows plus 1.0 margin at both ends
    variable bus_x {9.03 15.87}         ;# top_a, top_b bus centres
    variable side upper
}

# Every coordinate is given from the band-side edge. The lower block is drawn
# as the mirror image of the upper one about its horizontal centre line.
proc capacitors::y {value} {
    variable side
    variable height
    if {$side eq "lower"} {return [expr {$height - $value}]}
    return $value
}

proc capacitors::rect {layer x1 y1 x2 y2} {
    set ya [capacitors::y $y1]
    set yb [capacitors::y $y2]
    if {$ya > $yb} {lassign [list $ya $yb] yb ya}
    box values [format %.3fum $x1] [format %.3fum $ya] [format %.3fum $x2] [format %.3fum $yb]
    return [list $layer {*}[lmap value [list $x1 $ya $x2 $yb] {expr {round($value * 1000) / 1000.0}}]]
}

proc capacitors::paint_rect {layer x1 y1 x2 y2} {
    capacitors::rect $layer $x1 $y1 $x2 $y2
    paint $layer
}

proc capacitors::port_rect {name layer x1 y1 x2 y2} {
    set pad [capacitors::rect $layer $x1 $y1 $x2 $y2]
    label $name c $layer
    port make
    return $pad
}

# Places one MIM unit with its capm centred on x and its outline starting at
# row_y. Both unit sizes are symmetric top to bottom, so no flip is needed.
proc capacitors::unit {name size x row_y} {
    set x1 [expr {$x - 0.2 - $size / 2.0}]
    set y1 [capacitors::y $row_y]
    if {$capacitors::side eq "lower"} {set y1 [expr {$y1 - $size - 0.4}]}
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x1] [format %.3fum $y1]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
}

proc capacitors::draw_block {cell side small_names small_ports} {
    variable pitch_x
    variable pitch_y
    variable width
    variable row_base
    variable height
    variable bucket_rows
    variable bus_x
    set capacitors::side $side

    load $cell -force
    set ports [dict create bbox [list 0 0 $width $height]]

    # BOTTOM PLATE
    capacitors::paint_rect m3 0 0 $width $height
    dict set ports vss [capacitors::port_rect vss m3 0 0 $width $row_base]

    # SMALL UNITS
    # The reference units sit 0.2 inward so that their wider bottom plate
    # stays inside the outline. Point symmetry with the other block holds.
    set centres [list [expr {$pitch_x / 2 + 0.2}] [expr {1.5 * $pitch_x}] [expr {2.5 * $pitch_x - 0.2}]]
    foreach name $small_names port $small_ports x $centres {
        set size [expr {$name in {L R} ? 4.29 : 4.68}]
        capacitors::unit $name $size $x $row_base
        capacitors::paint_rect m4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$row_base + 0.5}]
        dict set ports $port [capacitors::port_rect $port m4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $row_base]
    }

    # BUCKET ROWS
    set strap_x1 [expr {$pitch_x / 2 - 2.23}]          ;# outer edges of the top plates
    set strap_x2 [expr {2.5 * $pitch_x + 2.23}]
    set row 2
    foreach bucket $bucket_rows {
        set row_y [expr {$row_base + ($row - 1) * $pitch_y}]
        for {set slot 0} {$slot < 3} {incr slot} {
            set x [expr {($slot + 0.5) * $pitch_x}]
            capacitors::unit C$bucket${row}_$slot 4.85 $x $row_y
            capacitors::paint_rect m4 [expr {$x - 0.5}] [expr {$row_y + 4.5}] [expr {$x + 0.5}] [expr {$row_y + 5.6}]
        }
        # Strap in the gap above the row, clear of the bottom plate contacts.
        capacitors::paint_rect m4 $strap_x1 [expr {$row_y + 5.5}] $strap_x2 [expr {$row_y + 6.7}]
        set bus [lindex $bus_x [expr {$bucket eq "A" ? 0 : 1}]]
        capacitors::paint_rect via4 [expr {$bus - 0.59}] [expr {$row_y + 5.51}] [expr {$bus + 0.59}] [expr {$row_y + 6.69}]
        incr row
    }

    # BUCKET BUSES
    # Both buses end just past the last strap, so they have the same length.
    set last [llength $bucket_rows]
    set bus_end [expr {$row_base + $last * $pitch_y + 6.82}]
    foreach name {top_a top_b} bus $bus_x {
        capacitors::paint_rect m5 [expr {$bus - 0.8}] 0 [expr {$bus + 0.8}] $bus_end
        dict set ports $name [capacitors::port_rect $name m5 [expr {$bus - 0.8}] 0 [expr {$bus + 0.8}] 1.6]
    }

    # DUMMIES
    set row_y [expr {$row_base + ($last + 1) * $pitch_y}]
    for {set slot 0} {$slot < 3} {incr slot} {
        set x [expr {($slot + 0.5) * $pitch_x}]
        capacitors::unit D$slot 4.85 $x $row_y
        # Tie the top plate across to the bottom plate contact strip.
        capacitors::paint_rect m4 [expr {$x + 2.0}] [expr {$row_y + 2.1}] [expr {$x + 3.8}] [expr {$row_y + 3.1}]
    }

    # EDGE RAIL
    # Joins the bottom plate contacts of the right-hand units. A mirrored
    # neighbour column then merges with it instead of breaking met4.2.
    capacitors::paint_rect m4 [expr {$width - 0.6}] [expr {$row_base + 0.06}] $width [expr {$row_base + ($last + 1) * $pitch_y + 5.19}]

    select clear
    return $ports
}

proc draw_capacitors_upper {} {
    capacitors::draw_block capacitors_upper upper {X1 L MA} {top_x1 top_l top_ma}
}

proc draw_capacitors_lower {} {
    capacitors::draw_block capacitors_lower lower {MB R X2} {top_mb top_r top_x2}
}
