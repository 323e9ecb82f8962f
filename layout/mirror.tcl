namespace eval mirror {}

# HELPERS

proc mirror::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via1 sized for the directional surround rules: m1 long in y, m2 long in x.
proc mirror::via {x y} {
    mirror::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    mirror::rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    mirror::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Generated devices are placed by their own origin, which is the centre of the gate area.
proc mirror::device {device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device mirror_new {*}$args
    select cell mirror_new
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
}

proc mirror::ntap {x1 x2 y} {
    mirror::rect mvnsubdiff $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    mirror::rect mvnsubdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    mirror::rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    mirror::rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    mirror::rect m1 [expr {$x1 + 0.17}] [expr {$y - 0.145}] [expr {$x2 - 0.17}] [expr {$y + 0.145}]
}

proc mirror::name {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc mirror::pad {name x1 y1 x2 y2} {
    mirror::rect m2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make
    return [list m2 $x1 $y1 $x2 $y2]
}

proc draw_mirror {} {
    load mirror -force
    set width 24.0
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set nfet sky130_fd_pr__nfet_g5v0d10v5

    # PAIR
    # Eight fingers of 4.5 um with drains in the order A B B A, all sources on vss.
    set pair_y 4.39
    mirror::device $nfet 12 $pair_y w 4.5 l 2 nf 8 botc 0
    mirror::rect mcon 2.2 1.245 21.8 1.415
    mirror::rect m1 2.17 1.185 21.83 1.475
    foreach x {2.84 7.42 12.0 16.58 21.16} {
        mirror::rect m1 [expr {$x - 0.115}] 1.185 [expr {$x + 0.115}] 2.0
    }
    mirror::rect m1 3.005 6.645 20.995 6.875
    foreach x {5.13 9.71 14.29 18.87} {
        mirror::via $x 6.2
    }

    # DRAIN AND TAIL TRACKS
    # drain_b steps aside on m2 and climbs on m1 to cross the drain_a track.
    mirror::rect m2 4.97 6.2 5.29 7.62
    mirror::rect m2 18.71 6.2 19.03 7.62
    mirror::rect m2 4.68 7.48 19.03 7.76
    foreach {x step} {9.71 10.4 14.29 13.6} {
        mirror::rect m2 [expr {$x - 0.16}] 6.2 [expr {$x + 0.16}] 7.33
        mirror::rect m2 [expr {min($x, $step) - 0.16}] 7.07 [expr {max($x, $step) + 0.16}] 7.33
        mirror::via $step 7.2
        mirror::rect m1 [expr {$step - 0.13}] 7.2 [expr {$step + 0.13}] 8.05
        mirror::via $step 8.05
    }
    mirror::rect m2 6.26 7.91 19.32 8.19
    mirror::rect m2 5.47 8.34 11.16 8.62
    mirror::rect m2 12.84 8.34 18.53 8.62

    # CASCODES AND NMOS SWITCHES
    # Left switch: drain_a | tail_in | drain_b, right switch: drain_a | tail_out | drain_b.
    mirror::device $nfet 5.63 9.92 w 2 l 0.5 nf 2 botc 0
    mirror::device $nfet 9.71 11.42 w 5 l 1 nf 2 botc 0
    mirror::device $nfet 14.29 11.42 w 5 l 1 nf 2 botc 0
    mirror::device $nfet 18.37 9.92 w 2 l 0.5 nf 2 botc 0
    foreach {x y} {4.84 7.62 17.58 7.62 6.42 8.05 19.16 8.05
                   5.63 8.48 8.42 8.48 11.0 8.48 13.0 8.48 15.58 8.48 18.37 8.48} {
        mirror::rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] 8.8
        mirror::via $x $y
    }
    mirror::rect m1 9.595 6.645 9.825 8.8
    foreach x {4.18 7.7 16.13 19.745} {
        mirror::rect li $x 7.4 [expr {$x + 0.17}] 8.1
    }
    mirror::rect m1 8.585 13.925 15.415 14.155
    mirror::via 9.71 13.4
    mirror::via 14.29 13.4

    # ORIENT TRACKS
    mirror::rect m1 5.795 15.1 18.185 15.3
    mirror::rect m1 4.2 15.55 18.995 15.75
    mirror::rect m1 4.985 11.155 5.445 15.75
    mirror::rect m1 18.535 11.155 18.995 15.75
    mirror::rect m1 5.795 11.155 6.255 15.3
    mirror::rect m1 17.725 11.155 18.185 15.3

    # PMOS SWITCHES AND CASCODES
    # Left pair: source_a | cascode_in | source_b, right pair: source_b | cascode_out | source_a.
    # The source_a stripes are outermost, which lets the source_a track pass outside the source_b stubs.
    set switch_y 16.5
    set cascode_y 18.3
    mirror::device $pfet 8.2 $switch_y w 0.42 l 0.5 nf 2 guard 0 topc 0
    mirror::device $pfet 15.8 $switch_y w 0.42 l 0.5 nf 2 guard 0 topc 0
    mirror::device $pfet 9.065 $cascode_y w 1 l 1 nf 1 guard 0
    mirror::device $pfet 14.935 $cascode_y w 1 l 1 nf 1 guard 0
    foreach x {8.595 16.195} {
        mirror::rect m1 [expr {$x - 0.23}] 15.55 [expr {$x + 0.23}] 16.1
    }
    foreach x {7.805 15.405} {
        mirror::rect m1 [expr {$x - 0.23}] 16.0 [expr {$x + 0.23}] 16.265
        mirror::via $x 16.15
        mirror::rect m2 [expr {$x - 0.16}] 15.2 [expr {$x + 0.16}] 16.15
        mirror::via $x 15.2
    }
    mirror::rect m1 8.085 16.47 8.315 18.3
    mirror::rect m1 8.085 17.8 8.535 18.8
    mirror::rect m1 15.685 16.47 15.915 18.3
    mirror::rect m1 15.465 17.8 15.915 18.8
    mirror::rect m2 9.55 13.4 9.87 18.3
    mirror::via 9.71 18.3
    mirror::rect m2 14.13 13.4 14.45 18.3
    mirror::via 14.29 18.3

    # VSS TO THE PMOS CASCODE GATES
    mirror::rect mcon 11.115 14.645 11.285 14.815
    mirror::via 11.2 14.73
    mirror::rect m2 11.04 14.73 11.36 17.48
    mirror::via 11.2 17.48
    mirror::rect m1 8.585 17.365 15.415 17.595

    # SOURCE TRACKS
    set sa_y 19.6
    set sb_y 20.05
    mirror::rect m1 7.295 16.47 7.525 [expr {$sa_y + 0.15}]
    mirror::rect m1 16.475 16.47 16.705 [expr {$sa_y + 0.15}]
    mirror::rect m1 0.63 [expr {$sa_y - 0.15}] 16.705 [expr {$sa_y + 0.15}]
    mirror::via 0.76 $sa_y
    foreach x {9.02 14.98} {
        mirror::rect m1 [expr {$x - 0.13}] 16.52 [expr {$x + 0.13}] 16.84
        mirror::via $x 16.68
        mirror::rect m2 [expr {$x - 0.16}] 16.68 [expr {$x + 0.16}] $sb_y
    }
    mirror::rect m2 1.64 [expr {$sb_y - 0.14}] 15.14 [expr {$sb_y + 0.14}]

    # STANDING SOURCE STACKS
    # Rows from the top: XPI1 to XPI4, then XPO4 to XPO1, each with its vdd end on the left.
    # The gate contact rows of neighbouring rows coincide, which ties all eight gates through poly.
    set tap_low 20.19
    set row_y {}
    for {set row 1} {$row <= 8} {incr row} {
        lappend row_y [format %.2f [expr {$tap_low + 1.03 + (8 - $row) * 1.06}]]
    }
    foreach y $row_y {
        mirror::device $pfet 12 $y w 0.42 l 20 nf 1 guard 0
    }
    set tap_high [format %.2f [expr {[lindex $row_y 0] + 1.03}]]
    mirror::ntap 1.71 22.29 $tap_low
    mirror::ntap 1.71 22.29 $tap_high
    foreach {side first} {right 1 left 2 right 3 right 5 left 6 right 7} {
        set x [expr {$side eq "left" ? 1.5 : 22.12}]
        set top [expr {[lindex $row_y [expr {$first - 1}]] + 0.21}]
        set bottom [expr {[lindex $row_y $first] - 0.21}]
        mirror::rect m1 $x $bottom [expr {$x + 0.38}] $top
    }
    mirror::rect m1 1.5 [lindex $row_y 0] 1.88 $tap_high
    mirror::rect m1 1.5 $tap_low 1.88 [lindex $row_y 7]
    set row4 [lindex $row_y 3]
    set row5 [lindex $row_y 4]
    mirror::via 1.8 $row4
    mirror::rect m2 0.6 [expr {$row4 - 0.14}] 1.96 [expr {$row4 + 0.14}]
    mirror::rect m2 0.6 $sa_y 0.92 $row4
    mirror::via 1.8 $row5
    mirror::rect m2 1.64 $sb_y 1.96 $row5

    # N-WELL
    set well_top [expr {$tap_high + 0.55}]
    mirror::rect nwell 1.1 16.1 22.9 $well_top
    set height [format %.2f [expr {$well_top + 1.0}]]

    # NET NAMES
    foreach {name layer x y} {drain_a m2 12.0 7.62 drain_b m2 12.0 8.05 tail_in m2 7.0 8.48
                              tail_out m2 17.0 8.48 cascode_in m1 8.2 17.0 cascode_out m1 15.8 17.0
                              source_a m1 4.0 19.6 source_b m2 5.0 20.05} {
        mirror::name $name $layer $x $y
    }

    # PORTS
    set vbp_y [format %.2f [expr {$row5 + 0.53}]]
    mirror::rect m1 11.87 [expr {$vbp_y - 0.16}] 12.13 [expr {$vbp_y + 0.16}]
    mirror::via 12.0 $vbp_y
    mirror::via 20.0 1.33
    mirror::via 12.4 14.04
    mirror::via 4.45 15.65
    mirror::via 12.9 15.2
    mirror::via 21.0 $tap_high
    # The lower tap strip feeds the source of XPO1, so it needs metal to vdd and not just the well.
    mirror::via 21.0 $tap_low
    mirror::rect m2 20.84 $tap_low 21.16 $tap_high
    set ports [dict create bbox [list 0 0 $width $height]]
    dict set ports vss [mirror::pad vss 19.75 1.08 20.25 1.58]
    dict set ports vcasc [mirror::pad vcasc 12.15 13.79 12.65 14.29]
    dict set ports orient_b [mirror::pad orient_b 12.65 14.75 13.15 15.25]
    dict set ports orient [mirror::pad orient 4.2 15.55 4.7 16.05]
    dict set ports in [mirror::pad in 9.46 16.45 9.96 16.95]
    dict set ports out [mirror::pad out 14.04 17.35 14.54 17.85]
    dict set ports vbp [mirror::pad vbp 11.75 [expr {$vbp_y - 0.25}] 12.25 [expr {$vbp_y + 0.25}]]
    dict set ports vdd [mirror::pad vdd 20.75 [expr {$tap_high - 0.25}] 21.25 [expr {$tap_high + 0.25}]]
    return $ports
}
