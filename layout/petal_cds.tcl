source [file join [file dirname [info script]] procs.tcl]

begin petal_cds

# CAPACITOR ARRAY
# Five units in a plus, Ch in the middle and the four Cc units on the diagonals, so both
# centroids fall on the centre. Dummies fill the 5 x 5 array, so every active unit sees the
# same neighbours.
set pitch 31.0
set top 12.71       ;# half side of the top plate (TopMetal1)
set bottom 13.51    ;# half side of the bottom plate (Metal5)
set cc {{1 1} {3 1} {1 3} {3 3}}

# switch row, tracks and rails under the array
set row_y -30.0
set track_vref -26.5
set track_x -24.0
set track_hold -19.0
set rail_vdda -34.0
set rail_vss -36.0
set bottom_edge -40.0

set dummy 0
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        set k [lsearch $cc [list $i $j]]
        if {$k >= 0} {
            set name cc[expr {$k + 1}]
        } elseif {$i == 2 && $j == 2} {
            set name ch
        } else {
            set name dummy[incr dummy]
        }
        place $name cap_cmim $x $y w 25.82 l 25.82 nx 1 ny 1
        set role($i,$j) $name
    }
}

proc is_vss {i j} {
    upvar #0 role role
    return [expr {![string match cc* $role($i,$j)]}]
}

# DUMMY TIES
# Each dummy's top plate reaches its own bottom plate through a TopVia1 outside the MIM, on
# the side away from the x wiring (the top row ties upwards).
foreach key [array names role] {
    if {![string match dummy* $role($key)]} continue
    lassign [split $key ,] i j
    set x [expr {$i * $pitch}]
    set y [expr {$j * $pitch}]
    set s [expr {$j == 4 ? 1 : -1}]
    set edge [expr {$y + $s * $top}]
    set via_y [expr {$edge + $s * 2.0}]
    rect metal6 [expr {$x - 1.0}] [expr {min($edge - $s * 0.5, $edge + $s * 2.79)}] \
        [expr {$x + 1.0}] [expr {max($edge - $s * 0.5, $edge + $s * 2.79)}]
    rect metal5 [expr {$x - 1.0}] [expr {min($y + $s * 13.3, $via_y + $s * 0.5)}] \
        [expr {$x + 1.0}] [expr {max($y + $s * 13.3, $via_y + $s * 0.5)}]
    rect via5 [expr {$x - 0.31}] [expr {$via_y - 0.31}] [expr {$x + 0.31}] [expr {$via_y + 0.31}]
}

# VSS BOTTOM PLATES
# Metal5 straps join neighbouring vss units. None is drawn under the x wiring, which the ring
# and the centre connect around.
set gap_lo [expr {$bottom - 0.2}]
set gap_hi [expr {$pitch - $bottom + 0.2}]
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        if {$i < 4 && [is_vss $i $j] && [is_vss [expr {$i + 1}] $j]
            && !($i == 0 && $j < 4) && !($i == 3 && $j >= 1 && $j <= 3)} {
            rect metal5 [expr {$x + $gap_lo}] [expr {$y - 2.0}] [expr {$x + $gap_hi}] [expr {$y + 2.0}]
        }
        if {$j < 4 && [is_vss $i $j] && [is_vss $i [expr {$j + 1}]]
            && !($j == 3 && $i >= 1 && $i <= 3)} {
            rect metal5 [expr {$x - 2.0}] [expr {$y + $gap_lo}] [expr {$x + 2.0}] [expr {$y + $gap_hi}]
        }
    }
}

# X, TOP PLATES OF CC
# TopMetal1 in the gaps left of column 1, right of column 3 and above row 3, bordered by
# dummies and Cc only. The left arm runs down to the switches.
set gap_x [expr {$pitch / 2.0}]
set gap_x2 [expr {3.5 * $pitch}]
set gap_y [expr {3.5 * $pitch}]
set arm 0.82         ;# half width, the TopMetal1 minimum
rect metal6 [expr {$gap_x - $arm}] -24.8 [expr {$gap_x + $arm}] [expr {$gap_y + $arm}]
rect metal6 [expr {$gap_x - $arm}] [expr {$gap_y - $arm}] [expr {$gap_x2 + $arm}] [expr {$gap_y + $arm}]
rect metal6 [expr {$gap_x2 - $arm}] [expr {$pitch - 3.0}] [expr {$gap_x2 + $arm}] [expr {$gap_y + $arm}]
foreach unit $cc {
    lassign $unit i j
    set x [expr {$i * $pitch}]
    set y [expr {$j * $pitch}]
    if {$i == 1} {
        rect metal6 [expr {$gap_x}] [expr {$y - 3.0}] [expr {$x - $top + 0.5}] [expr {$y + 3.0}]
    } else {
        rect metal6 [expr {$x + $top - 0.5}] [expr {$y - 3.0}] [expr {$gap_x2}] [expr {$y + 3.0}]
    }
}

# IN, BOTTOM PLATES OF CC
# Metal4 under the array, below vss plates only, out to the left edge.
foreach unit $cc {
    lassign $unit i j
    set x [expr {$i * $pitch}]
    set y [expr {$j * $pitch}]
    rect metal4 [expr {$x - 2.0}] [expr {$y - 2.0}] [expr {$x + 2.0}] [expr {$y + 2.0}]
    rect via4 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
}
rect metal4 -18.0 [expr {$pitch - 1.0}] [expr {3 * $pitch}] [expr {$pitch + 1.0}]
rect metal4 [expr {$pitch}] [expr {3 * $pitch - 1.0}] [expr {3 * $pitch}] [expr {3 * $pitch + 1.0}]
rect metal4 [expr {$pitch - 1.0}] [expr {$pitch}] [expr {$pitch + 1.0}] [expr {3 * $pitch}]
pin in metal4 -18.0 [expr {$pitch - 1.0}] -16.0 [expr {$pitch + 1.0}]

# HOLD, TOP PLATE OF CH
# Up to TopMetal2 in the gap under Ch, then down over the dummies of column 2, which shield
# it from x and in.
set hold_x [expr {2 * $pitch}]
set ch_edge [expr {2 * $pitch - $top}]
rect metal6 [expr {$hold_x - 1.5}] [expr {$ch_edge - 3.2}] [expr {$hold_x + 1.5}] [expr {$ch_edge + 0.5}]
rect via6 [expr {$hold_x - 0.95}] [expr {$ch_edge - 2.95}] [expr {$hold_x + 0.95}] [expr {$ch_edge - 1.05}]
rect metal7 [expr {$hold_x - 1.5}] [expr {$track_hold - 1.2}] [expr {$hold_x + 1.5}] [expr {$ch_edge - 0.5}]

# SWITCHES
# Both transmission gates sit in one row under the array. Drains and sources leave upwards on
# Metal2 to Metal3 tracks, gates leave downwards on Metal1 to the bottom edge, so no gate line
# meets x or hold. Each gate also keeps its upper contact, which holds the implant clear of
# the gate end.
set nmos {w 1.0 l 0.45 nf 1 m 1 guard 1 full_metal 0 gtc 0 gbc 0 viasrc 100 viadrn 100 viagate 0}
set pmos {w 2.0 l 0.45 nf 1 m 1 guard 1 full_metal 0 gtc 0 gbc 0 viasrc 100 viadrn 100 viagate 0}

# name, generator, x, left and right terminal nets, gate, ring rail
set switches {
    clampn  sg13_hv_nmos 24.0 vref x    clamp    vss
    clampp  sg13_hv_pmos 32.0 vref x    clamp_b  vdda
    samplep sg13_hv_pmos 44.0 x    hold sample_b vdda
    samplen sg13_hv_nmos 52.0 x    hold sample   vss
}

foreach {name device x left right gate rail} $switches {
    if {$device eq "sg13_hv_nmos"} {
        place $name $device $x $row_y {*}$nmos
        set ring 0.83
        set gate_y [expr {$row_y - 0.72}]
    } else {
        place $name $device $x $row_y {*}$pmos
        set ring 1.33
        set gate_y [expr {$row_y - 1.22}]
    }

    # drain and source up to their tracks
    # Each pair steps apart just above the ring, so the two terminals of a switch do not
    # run side by side up to the tracks.
    foreach side {-1 1} net [list $left $right] {
        set track [set track_$net]
        set x0 [expr {$x + $side * 0.515}]
        set x1 [expr {$x + $side * 0.315}]
        set x2 [expr {$x + $side * 2.015}]
        set x3 [expr {$x + $side * 1.815}]
        rect metal2 [expr {min($x0, $x1)}] $row_y [expr {max($x0, $x1)}] [expr {$row_y + 2.4}]
        rect metal2 [expr {min($x1, $x2)}] [expr {$row_y + 2.0}] [expr {max($x1, $x2)}] [expr {$row_y + 2.4}]
        rect metal2 [expr {min($x2, $x3)}] [expr {$row_y + 2.0}] [expr {max($x2, $x3)}] [expr {$track + 0.3}]
        via via2 [expr {$x + $side * 1.915}] $track
    }

    # The upper gate contact alone is under the Metal1 area rule.
    rect metal1 [expr {$x - 0.205}] [expr {2 * $row_y - $gate_y - 0.08}] [expr {$x + 0.205}] [expr {2 * $row_y - $gate_y + 0.23}]

    # gate down to the edge
    rect metal1 [expr {$x - 0.205}] $bottom_edge [expr {$x + 0.205}] [expr {$gate_y + 0.1}]
    pin $gate metal1 [expr {$x - 0.205}] $bottom_edge [expr {$x + 0.205}] [expr {$bottom_edge + 0.4}]

    # guard ring down to its rail
    set rail_y [set rail_$rail]
    foreach side {-1 1} {
        set x0 [expr {$x + $side * 0.775}]
        set x1 [expr {$x + $side * 1.075}]
        rect metal1 [expr {min($x0, $x1)}] [expr {$rail_y - 0.3}] [expr {max($x0, $x1)}] [expr {$row_y - $ring + 0.1}]
        via via1 [expr {$x + $side * 0.925}] $rail_y
    }
}

# TRACKS AND RAILS
rect metal3 -12.0 [expr {$track_vref - 0.2}] 30.4 [expr {$track_vref + 0.2}]
rect metal3 [expr {$gap_x - 0.5}] [expr {$track_x - 0.2}] 50.4 [expr {$track_x + 0.2}]
rect metal3 45.6 [expr {$track_hold - 0.2}] [expr {$hold_x + 0.5}] [expr {$track_hold + 0.2}]
rect metal2 -12.0 [expr {$rail_vdda - 0.3}] 56.0 [expr {$rail_vdda + 0.3}]
rect metal2 -12.0 [expr {$rail_vss - 0.3}] 56.0 [expr {$rail_vss + 0.3}]
pin vref metal3 -12.0 [expr {$track_vref - 0.2}] -11.0 [expr {$track_vref + 0.2}]
pin vdda metal2 -12.0 [expr {$rail_vdda - 0.3}] -11.0 [expr {$rail_vdda + 0.3}]
pin vss metal2 -12.0 [expr {$rail_vss - 0.3}] -11.0 [expr {$rail_vss + 0.3}]

# x: Metal3 track up to the TopMetal1 arm
stack $gap_x $track_x {via3 0.25 via4 0.25} 0.5
via via5 $gap_x $track_x 0.2 0.62
pin x metal6 [expr {$gap_x - $arm}] [expr {$track_x - 0.8}] [expr {$gap_x + $arm}] [expr {$track_x + 0.8}]

# hold: Metal3 track up to TopMetal2
stack $hold_x $track_hold {via3 0.25 via4 0.25} 0.5
via via5 $hold_x $track_hold 0.2 0.62
rect metal6 [expr {$hold_x - 1.2}] [expr {$track_hold - 1.2}] [expr {$hold_x + 1.2}] [expr {$track_hold + 1.2}]
via via6 $hold_x $track_hold 0.0 1.9
pin hold metal7 [expr {$hold_x - 1.5}] [expr {$track_hold - 1.2}] [expr {$hold_x + 1.5}] [expr {$track_hold + 1.2}]

# vss: rail up to the Metal5 plates through a strap from the corner dummy
stack 0.0 $rail_vss {via2 0.25 via3 0.25 via4 0.25} 0.5
rect metal5 -2.0 [expr {$rail_vss - 0.8}] 2.0 -13.0

finish
quit -noprompt
