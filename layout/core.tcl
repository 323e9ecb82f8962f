source layout/capacitors.tcl
source layout/units.tcl
source layout/mirror.tcl

# CORE ASSEMBLY
# The band of transistor cells sits between the two capacitor blocks. Inside the band every net that
# joins cells runs on its own vertical m4 track, reached from each cell's m2 pad by a via2, a horizontal
# m3 stub and a via3.

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Puts the cell's origin, which is the lower-left corner of its outline, at x y
proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via4_at {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# Centre of a placed cell's pad
proc pad_centre {instance port} {
    global placed
    lassign [dict get $placed $instance] cell x0 y0
    global ports
    lassign [dict get $ports $cell $port] layer x1 y1 x2 y2
    return [list [expr {$x0 + ($x1 + $x2) / 2.0}] [expr {$y0 + ($y1 + $y2) / 2.0}]]
}

# Stub from a pad to the net's track, and the track's reach
proc join_track {instance port net} {
    global track reach
    lassign [pad_centre $instance $port] x y
    set xt [dict get $track $net]
    via2_at $x $y
    rect m3 [expr {min($x, $xt) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $xt) + 0.25}] [expr {$y + 0.25}]
    via3_at $xt $y
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}

# A net that leaves the core at one cell only is labelled on its pad
proc label_pad {instance port net} {
    lassign [pad_centre $instance $port] x y
    via2_at $x $y
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c m3
    port make
}

# CELLS
set ports [dict create]
foreach cell {capacitors_lower capacitors_upper branch reference_unit reference_logic bucket_switches mirror} {
    dict set ports $cell [draw_$cell]
}
load core -force

# FLOOR PLAN
# Band cells from the lower capacitor block upward. Each group of three units faces the capacitor row
# that holds its packet capacitors, in the same order from the band's edge, so the six top-plate wires
# have the same length.
set width 24.9
set gap 0.5
set band_order {
    MB reference_unit  R branch  X2 reference_unit  SW bucket_switches  MIR mirror
    LOGIC reference_logic  X1 reference_unit  L branch  MA reference_unit
}
set lower_height [lindex [dict get $ports capacitors_lower bbox] 3]
set placed [dict create]
place capacitors_lower 0 0
dict set placed CAPL [list capacitors_lower 0 0]
set y [expr {$lower_height + $gap}]
set band_bottom $lower_height
foreach {instance cell} $band_order {
    lassign [dict get $ports $cell bbox] x1 y1 x2 y2
    set x0 [expr {($width - $x2) / 2.0}]
    place $cell $x0 $y
    dict set placed $instance [list $cell $x0 $y]
    set y [expr {$y + $y2 + $gap}]
}
set band_top $y
place capacitors_upper 0 $band_top
dict set placed CAPU [list capacitors_upper 0 $band_top]
set upper_height [lindex [dict get $ports capacitors_upper bbox] 3]
set core_height [expr {$band_top + $upper_height}]

# TRACKS
# The columns at 4.35, 12.45 and 20.55 carry the top-plate wires, and those at 9.03 and 15.87 the drops
# from the bucket buses. The neighbours of a top-plate wire and of mirror_in are quiet during the transfers
# (supplies, references, steer) or free, and x sits alone at the right, at least 2.7 um from any other m4.
set track [dict create vss 0.75 phi1_b 1.65 phi2 2.55 vref2 3.45 vref1 5.25 phi2_b 6.15 pre_b 7.05 \
    xfer 10.48 vdd 11.38 steer 13.35 xfer_b 14.25 steer_b 17.32 mirror_in 19.12 x 23.25]
set reach [dict create]

# BRANCHES
foreach instance {L R} gate {gate_l gate_r} drain {mirror_in x} {
    join_track $instance vdd vdd
    join_track $instance vss vss
    join_track $instance drain $drain
    join_track $instance pre_b phi1_b
    join_track $instance xfer phi2
    join_track $instance xfer_b phi2_b
    label_pad $instance gate $gate
}

# REFERENCE UNITS
foreach instance {X1 X2 MA MB} drain {x x mirror_in mirror_in} {
    foreach port {vdd vss vref1 vref2 pre_b xfer xfer_b} {
        join_track $instance $port $port
    }
    join_track $instance drain $drain
}
foreach instance {X1 X2} {
    join_track $instance select steer_b
    join_track $instance select_b steer
}
join_track MA select vdd
join_track MA select_b vss
label_pad MB select select_m_b
label_pad MB select_b select_m

# REFERENCE LOGIC
foreach port {vdd vss phi2 pre_b xfer xfer_b} {
    join_track LOGIC $port $port
}
foreach port {phi1 phi3 phi4} {
    label_pad LOGIC $port $port
}

# MIRROR
join_track MIR vdd vdd
join_track MIR vss vss
join_track MIR in mirror_in
join_track MIR out x
foreach port {vcasc vbp orient orient_b} {
    label_pad MIR $port $port
}

# BUCKET SWITCHES
join_track SW vss vss
join_track SW x x
foreach port {r vb reset exchange exchange_b} {
    label_pad SW $port $port
}
foreach port {top_a top_b} {
    lassign [pad_centre SW $port] x y
    lassign [dict get $ports capacitors_lower $port] layer x1 y1 x2 y2
    set xb [expr {($x1 + $x2) / 2.0}]
    via2_at $x $y
    rect m3 [expr {min($x, $xb) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $xb) + 0.25}] [expr {$y + 0.25}]
    via3_at $xb $y
    via4_at $xb $y
}

# BUCKET BUSES
# Both buses run through the band from one block to the other.
foreach port {top_a top_b} {
    lassign [dict get $ports capacitors_lower $port] layer x1 y1 x2 y2
    rect m5 $x1 [expr {$band_bottom - 1.6}] $x2 [expr {$band_top + 1.6}]
}

# TOP-PLATE WIRES
# Every wire runs from the band's edge to the far side of its group, whatever the height of its own unit.
proc top_wire {instance block port} {
    global ports placed band_bottom band_top lower_reach upper_reach
    lassign [dict get $ports $block $port] layer x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$block eq "capacitors_lower"} {
        rect m4 [expr {$xc - 0.25}] [expr {$band_bottom - 1.0}] [expr {$xc + 0.25}] $lower_reach
    } else {
        rect m4 [expr {$xc - 0.25}] $upper_reach [expr {$xc + 0.25}] [expr {$band_top + 1.0}]
    }
    lassign [pad_centre $instance top] x y
    via2_at $x $y
    rect m3 [expr {min($x, $xc) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $xc) + 0.25}] [expr {$y + 0.25}]
    via3_at $xc $y
}
set lower_reach [expr {[lindex [dict get $placed X2] 2] + [lindex [dict get $ports reference_unit bbox] 3]}]
set upper_reach [lindex [dict get $placed X1] 2]
top_wire MB capacitors_lower top_mb
top_wire R capacitors_lower top_r
top_wire X2 capacitors_lower top_x2
top_wire X1 capacitors_upper top_x1
top_wire L capacitors_upper top_l
top_wire MA capacitors_upper top_ma

# VSS OF THE CAPACITOR BLOCKS
# The vss track reaches into the edge strip of each block's m3 plane.
set xv [dict get $track vss]
lassign [dict get $reach vss] low high
dict set reach vss [list [expr {$band_bottom - 0.5}] [expr {$band_top + 0.5}]]
foreach y [list [expr {$band_bottom - 0.5}] [expr {$band_top + 0.5}]] {
    rect via3 [expr {$xv - 0.16}] [expr {$y - 0.16}] [expr {$xv + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$xv - 0.25}] [expr {$y - 0.25}] [expr {$xv + 0.25}] [expr {$y + 0.25}]
}

# TRACK WIRES
dict for {net xt} $track {
    lassign [dict get $reach $net] low high
    rect m4 [expr {$xt - 0.25}] [expr {$low - 0.25}] [expr {$xt + 0.25}] [expr {$high + 0.25}]
}
foreach net {vdd vss vref1 vref2 steer steer_b phi1_b phi2 phi2_b x} {
    lassign [dict get $reach $net] low high
    set xt [dict get $track $net]
    box [format %.3fum [expr {$xt - 0.1}]] [format %.3fum [expr {$low - 0.1}]] [format %.3fum [expr {$xt + 0.1}]] [format %.3fum [expr {$low + 0.1}]]
    label $net c m4
    port make
}
foreach net {mirror_in pre_b xfer xfer_b} {
    lassign [dict get $reach $net] low high
    set xt [dict get $track $net]
    box [format %.3fum [expr {$xt - 0.1}]] [format %.3fum [expr {$low - 0.1}]] [format %.3fum [expr {$xt + 0.1}]] [format %.3fum [expr {$low + 0.1}]]
    label $net c m4
}
foreach {net layer} {top_a m5 top_b m5} {
    lassign [dict get $ports capacitors_lower $net] layer x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    box [format %.3fum [expr {$xc - 0.1}]] [format %.3fum [expr {$band_bottom + 0.5}]] [format %.3fum [expr {$xc + 0.1}]] [format %.3fum [expr {$band_bottom + 0.7}]]
    label $net c m5
}

# OUTPUT
select top cell
gds write build/gds/core.gds
quit -noprompt
