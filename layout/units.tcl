# HELPERS

proc units_paint {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via1 with 0.32 um landings on m1 and m2, centred on x y
proc units_via {x y} {
    set x1 [expr {$x - 0.16}]
    set y1 [expr {$y - 0.16}]
    set x2 [expr {$x + 0.16}]
    set y2 [expr {$y + 0.16}]
    units_paint m1 $x1 $y1 $x2 $y2
    units_paint m2 $x1 $y1 $x2 $y2
    units_paint via1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}

# Port pad on m2, returns the port entry for the cell dict
proc units_port {name x1 y1 x2 y2} {
    set rect {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend rect [expr {round($value * 1000) / 1000.0}]
    }
    lassign $rect x1 y1 x2 y2
    units_paint m2 $x1 $y1 $x2 $y2
    label $name c m2
    port make
    return [list m2 $x1 $y1 $x2 $y2]
}

# Outline of a cell, whose origin is its lower-left corner
proc units_outline {width height} {
    return [list 0 0 $width $height]
}

# Guarded g5v0d10v5 device with its box corner at x y
proc units_fet {type name x y w l args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l nf 1 m 1 {*}$args
}

# BRANCH

# Pads are shared with the reference unit, which labels them again as its own ports
proc branch_pads {} {
    return {
        vss {8.06 1.05 8.66 1.65}
        gate {12.39 1.865 12.99 2.465}
        vdd {3.65 2.7 4.25 3.3}
        top {3.6 3.95 4.2 4.45}
        xfer {8.31 5.08 8.91 5.68}
        xfer_b {5.06 5.9 5.66 6.5}
        pre_b {2.24 6.7 2.84 7.3}
        drain {13.535 7.5 14.135 8.1}
    }
}

proc draw_branch {} {
    set ports [dict create bbox {0 0 16 9}]
    dict for {name rect} [branch_pads] {
        dict set ports $name [list m2 {*}$rect]
    }

    # The reference unit draws the branch if it is placed first, and drawing it again would duplicate the devices
    if {[cellname list exists branch] ne "0"} {
        return $ports
    }
    load branch -force

    # Devices
    units_fet pfet XMP1 1.475 3.0 1 0.5 viagl 100
    units_fet pfet XMP2 4.295 3.0 1 0.5 viagb 100
    units_fet nfet XMN2 7.545 3.0 1 0.5 viagb 100
    units_fet pfet XMF 11.22 1.985 4 2 guard 0

    # Follower well
    # A tap strip on the source side ties the well, which is half the area of a full guard ring.
    units_paint nwell 10.4 1.985 14.32 6.985
    units_paint mvnsubdiff 10.73 2.485 11.03 6.485
    units_paint mvnsubdiffcont 10.795 2.6 10.965 6.37
    units_paint li 10.79 2.5 10.96 6.47
    units_paint mcon 10.79 2.7 10.96 6.27
    units_paint m1 10.76 2.45 10.99 6.52

    # Supply ties
    units_paint m1 1.36 4.2 2.26 4.5
    units_paint m1 1.36 2.885 6.4 3.115
    units_paint m1 1.36 2.885 1.8 3.3
    units_paint m1 8.2 1.19 8.52 3.0
    units_via 3.95 3.0
    units_via 8.36 1.35

    # Top plate
    units_paint m1 5.64 4.2 8.33 4.5
    units_via 2.935 4.21
    units_via 5.755 4.21
    units_paint m2 2.775 4.05 5.915 4.37

    # Follower source, its ring on the left ties the body
    units_paint m1 8.89 4.2 11.66 4.5
    units_paint m1 8.89 4.2 9.165 4.92
    units_via 4.965 4.76
    units_via 9.005 4.76
    units_paint m2 4.805 4.6 9.165 4.92

    # Gates and drain
    units_via 12.69 2.165
    units_via 13.835 6.2
    units_paint m2 13.675 6.04 13.995 7.5
    units_via 8.61 5.24
    units_via 5.36 5.32
    units_paint m2 5.2 5.16 5.52 5.9
    units_via 2.54 5.32
    units_paint m2 2.38 5.16 2.7 6.7

    # Ports
    units_outline 16 9
    dict for {name rect} [branch_pads] {
        units_port $name {*}$rect
    }
    return $ports
}

# REFERENCE UNIT

proc draw_reference_unit {} {
    draw_branch
    load reference_unit -force
    getcell branch child 0 0 parent 0 0

    # Devices
    units_fet nfet XMN2 15.675 1.5 1 0.5 viagl 100
    units_fet nfet XMN1 15.675 5.1 1 0.5 viagl 100
    units_fet pfet XMP1 18.875 5.2 1 0.5 viagr 100

    # Supplies, vdd comes over from the branch ring along the top
    units_paint m1 15.56 1.19 15.79 8.0
    units_via 15.675 1.35
    units_paint m2 8.06 1.19 15.835 1.51
    units_paint m1 1.36 5.5 1.59 8.75
    units_paint m1 1.36 8.45 21.12 8.75
    units_paint m1 20.89 7.5 21.12 8.75

    # Follower gate
    units_paint m2 12.53 2.465 12.85 3.31
    units_paint m2 12.53 2.99 16.505 3.31
    units_via 16.345 3.15
    units_paint m2 16.185 2.99 16.505 6.56
    units_via 16.345 6.4
    units_paint m2 16.185 6.24 20.495 6.56
    units_via 20.335 6.4

    # References
    units_paint m1 17.02 6.6 19.66 6.9
    units_via 19.545 6.95
    units_paint m2 19.385 6.79 19.705 8.3
    units_via 17.135 3.15
    units_paint m2 17.135 2.99 17.76 3.31
    units_paint m2 17.44 0.8 17.76 3.31

    # Selects
    units_paint m1 16.51 3.625 16.97 4.83
    units_paint m1 16.51 4.6 20.17 4.83
    units_paint m1 19.71 4.6 20.17 6.005
    units_via 18.3 4.715
    units_paint m2 18.14 2.49 18.46 4.875
    units_paint m1 16.51 7.225 16.97 8.16
    units_via 16.74 8.0
    units_paint m2 16.58 7.84 16.9 9.1

    # Ports
    set ports [dict create bbox [units_outline 22.5 10]]
    dict set ports vref2 [units_port vref2 17.3 0.2 17.9 0.8]
    dict set ports select_b [units_port select_b 18.0 1.89 18.6 2.49]
    dict set ports vref1 [units_port vref1 19.245 8.3 19.845 8.9]
    dict set ports select [units_port select 16.44 9.1 17.04 9.7]
    dict for {name rect} [dict remove [branch_pads] gate] {
        dict set ports $name [units_port $name {*}$rect]
    }
    return $ports
}

# REFERENCE LOGIC

proc draw_reference_logic {} {
    load reference_logic -force

    # Devices, one column per gate input with the PMOS below the NMOS
    set columns {
        XMPa1 XMNa1 1.2 0.5 left
        XMPb1 XMNb1 1.2 0.5 right
        XMPa2 XMNa2 1.2 0.5 left
        XMPb2 XMNb2 1.2 0.5 right
        XMPi XMNi 2.8 1.4 left
    }
    set pmos_y 1.475
    set nmos_y 7.415
    set origins {}
    set i 0
    foreach {pname nname pw nw side} $columns {
        set x [expr {1.475 + 2.82 * $i}]
        lappend origins $x
        if {$side eq "left"} {
            units_fet pfet $pname $x $pmos_y $pw 0.5 viagl 100
            units_fet nfet $nname $x $nmos_y $nw 0.5 viagl 100
            units_paint m1 [expr {$x - 0.115}] 1.36 [expr {$x + 0.325}] 1.775
            units_paint m1 [expr {$x - 0.115}] 2.9 [expr {$x + 0.785}] 3.2
            units_paint m1 [expr {$x - 0.115}] 8.5 [expr {$x + 0.785}] 8.8
            units_paint m1 [expr {$x - 0.115}] 8.0 [expr {$x + 0.115}] 10.86
        } else {
            units_fet pfet $pname $x $pmos_y $pw 0.5 viagb 100
            units_fet nfet $nname $x $nmos_y $nw 0.5 viagr 100
            units_paint m1 [expr {$x + 1.345}] 8.5 [expr {$x + 2.245}] 8.8
            units_paint m1 [expr {$x + 2.015}] 8.0 [expr {$x + 2.245}] 10.86
        }

        # Gate link from the PMOS top contact to the NMOS bottom contact
        set gate_bottom [expr {$pmos_y + $pw + 1.205}]
        units_paint m1 [expr {$x + 0.835}] $gate_bottom [expr {$x + 1.295}] 8.22
        incr i
    }
    lassign $origins x0 x1 x2 x3 x4

    # Supply rails
    units_paint m1 [expr {$x0 - 0.115}] 1.36 [expr {$x4 + 0.115}] 1.59
    units_paint m1 [expr {$x0 - 0.115}] 10.63 [expr {$x4 + 0.115}] 10.86
    units_via 3.95 1.475
    units_via [expr {$x2 + 1.065}] 10.745

    # Series PMOS
    units_paint m1 [expr {$x0 + 1.345}] 2.9 [expr {$x1 + 0.785}] 3.2
    units_paint m1 [expr {$x2 + 1.345}] 2.9 [expr {$x3 + 0.785}] 3.2

    # NOR outputs, NMOS drains joined in m1 and brought down to the PMOS in m2
    foreach {left right} [list $x0 $x1 $x2 $x3] {
        units_paint m1 [expr {$left + 1.345}] 8.5 [expr {$right + 0.785}] 8.8
        units_via [expr {$right - 0.345}] 8.65
        units_via [expr {$right + 1.46}] 3.4
        units_paint m2 [expr {$right - 0.505}] 3.24 [expr {$right + 1.62}] 3.56
        units_paint m2 [expr {$right - 0.505}] 3.24 [expr {$right - 0.185}] 8.81
    }

    # Inverter input and output
    units_via [expr {$x4 + 1.065}] 6.0
    units_paint m2 [expr {$x3 - 0.505}] 5.84 [expr {$x4 + 1.225}] 6.16
    units_via [expr {$x4 + 1.46}] 2.8
    units_via [expr {$x4 + 1.46}] 9.3
    units_paint m2 [expr {$x4 + 1.3}] 2.64 [expr {$x4 + 2.56}] 2.96
    units_paint m2 [expr {$x4 + 2.24}] 2.64 [expr {$x4 + 2.56}] 9.46
    units_paint m2 [expr {$x4 + 1.3}] 9.14 [expr {$x4 + 2.56}] 9.46

    # Phase inputs
    set inputs [list phi1 $x0 4.7 phi3 $x1 5.5 phi2 $x2 6.3 phi4 $x3 7.1]
    foreach {name x y} $inputs {
        units_via [expr {$x + 1.065}] $y
    }

    # Ports
    set ports [dict create bbox [units_outline 16.4 12.1]]
    dict set ports vdd [units_port vdd 3.65 1.175 4.25 1.775]
    dict set ports vss [units_port vss [expr {$x2 + 0.765}] 10.45 [expr {$x2 + 1.365}] 11.05]
    foreach {name x y} $inputs {
        dict set ports $name [units_port $name [expr {$x + 0.765}] [expr {$y - 0.3}] [expr {$x + 1.365}] [expr {$y + 0.3}]]
    }
    dict set ports xfer [units_port xfer [expr {$x4 + 2.1}] 2.1 [expr {$x4 + 2.7}] 2.7]
    dict set ports xfer_b [units_port xfer_b [expr {$x3 - 0.645}] 7.6 [expr {$x3 - 0.045}] 8.2]
    dict set ports pre_b [units_port pre_b [expr {$x1 - 0.645}] 8.4 [expr {$x1 - 0.045}] 9.0]
    return $ports
}

# BUCKET SWITCHES

proc draw_bucket_switches {} {
    load bucket_switches -force

    # Devices, the reset pair is raised so that every top gate contact lines up
    units_fet nfet XSAX 1.475 1.5 2 0.5 viagl 100
    units_fet nfet XSBX 4.295 1.5 2 0.5 viagb 100
    units_fet nfet XRB 7.115 2.5 1 0.5 viagb 100
    units_fet nfet XRA 9.935 2.5 1 0.5 viagb 100
    units_fet nfet XSAR 12.755 1.5 2 0.5 viagb 100
    units_fet nfet XSBR 15.575 1.5 2 0.5 viagb 100

    # Body ties
    units_paint m1 1.36 1.385 17.68 1.615
    units_paint m1 1.36 1.385 1.8 1.8
    units_paint m1 7.14 1.385 9.22 2.615
    units_paint m1 9.96 1.385 12.04 2.615
    units_paint m1 1.36 1.5 1.59 7.81
    units_via 1.475 7.65

    # Budgeted nodes, kept to one short bar and a drop to the pad each
    units_paint m1 2.82 2.54 5.08 2.86
    units_via 3.95 2.7
    units_paint m2 3.79 1.35 4.11 2.86
    units_paint m1 14.1 2.54 16.36 2.86
    units_via 15.23 2.7
    units_paint m2 15.07 0.55 15.39 2.86

    # Bucket tops
    units_paint m1 11.28 3.5 13.54 3.8
    units_via 2.03 3.65
    units_via 13.31 3.65
    units_paint m2 1.87 3.49 13.47 3.81
    units_paint m1 5.64 3.5 7.9 3.8
    units_via 5.755 4.25
    units_via 17.035 4.25
    units_paint m2 5.595 4.09 17.195 4.41

    # Reset source
    units_paint m1 8.46 3.5 10.72 3.8
    units_paint m1 9.49 3.5 9.69 7.01
    units_via 9.59 6.85

    # Gates
    units_via 5.36 2.19
    units_via 13.82 2.19
    units_paint m2 5.2 2.03 13.98 2.35
    units_via 8.18 4.74
    units_via 11.0 4.74
    units_paint m2 8.02 4.58 11.16 4.9
    units_paint m2 9.29 4.58 9.89 4.95
    units_via 2.54 4.74
    units_via 16.64 4.74
    units_paint m2 2.38 4.58 2.7 6.21
    units_paint m2 16.48 4.58 16.8 6.21
    units_paint m2 2.38 5.89 16.8 6.21

    # Ports
    set ports [dict create bbox [units_outline 19.1 8.3]]
    dict set ports r [units_port r 14.93 0.25 15.53 0.85]
    dict set ports x [units_port x 3.65 1.05 4.25 1.65]
    dict set ports exchange [units_port exchange 9.29 1.89 9.89 2.49]
    dict set ports top_a [units_port top_a 1.73 3.35 2.33 3.95]
    dict set ports top_b [units_port top_b 5.455 4.15 6.055 4.75]
    dict set ports reset [units_port reset 9.29 4.95 9.89 5.55]
    dict set ports exchange_b [units_port exchange_b 5.455 5.75 6.055 6.35]
    dict set ports vb [units_port vb 9.29 6.55 9.89 7.15]
    dict set ports vss [units_port vss 1.175 7.35 1.775 7.95]
    return $ports
}
