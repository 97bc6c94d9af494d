units microns
drc off

# HELPERS
proc fmt {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# Wires are centred on the given coordinate.
proc hwire {layer y x1 x2 {width 0.28}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metals below and above each cut layer
array set metals {
    via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
    via4 {metal4 metal5} via5 {metal5 metal6} via6 {metal6 metal7}
}

# Magic cuts a single 0.19 um via from a 0.2 um square. A pad wider than zero also draws both
# metals around the cut.
proc via {layer x y {pad 0.0} {size 0.2}} {
    if {$pad > 0} {
        foreach metal $::metals($layer) {pad $metal $x $y [expr {$size + 2 * $pad}]}
    }
    pad $layer $x $y $size
}

# cuts is a list of via layers with their pads, bottom up
proc stack {x y cuts {size 0.2}} {
    foreach {layer pad} $cuts {via $layer $x $y $pad $size}
}

# on a rectangle, or on a point when only x1 y1 are given
proc pin {name layer x1 y1 {x2 {}} {y2 {}}} {
    if {$x2 eq ""} {
        set x2 $x1
        set y2 $y1
    }
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
    port make
}

# substrate (p) or well (n) tap, its Metal1 grown by margin
proc tap {type x1 y1 x2 y2 {margin 0.05}} {
    rect hv${type}sd $x1 $y1 $x2 $y2
    rect hv${type}sc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

# The generator names a cell after its parameters alone, so two blocks can ask for the same name.
# Every cell is therefore renamed with the block's prefix as soon as it is made, and made once
# for each block and parameter set.
proc device_cell {device args} {
    global block cells
    set key [list $device {*}$args]
    if {![info exists cells($key)]} {
        set generated [magic::gencell_makecell sg13g2::$device {*}$args]
        cellname rename $generated ${block}_$generated
        set cells($key) ${block}_$generated
        load $block
    }
    return $cells($key)
}

# generated device with its origin at x y
proc place {name device x y args} {
    set def [device_cell $device {*}$args]
    box values 0 0 0 0
    getcell $def child 0 0 parent [fmt $x] [fmt $y]
    identify $name
    select clear
}

# instance turned clockwise by angle, then moved so its bounding box is centred on x y
proc centre {name x y {angle 0}} {
    select cell $name
    if {$angle != 0} {rotate $angle}
    lassign [box values] x1 y1 x2 y2
    move to [fmt [expr {$x - ($x2 - $x1) / 2.0}]] [fmt [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Each block starts without the variables of the one before, so a name can be an array in one
# block and a plain variable in the next.
set block ""
set shared {}
set shared [info globals]

proc begin {name} {
    foreach variable [info globals] {
        if {$variable ni $::shared} {unset ::$variable}
    }
    set ::block $name
    load $name
    box values 0 0 0 0
}

proc finish {} {
    global block
    select top cell
    gds write ../$block.gds
}

# PETAL_CDS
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

# PETAL_TDAC
begin petal_tdac

# The generator draws each device centred on its origin, so the bounding box places it.
proc nmos {name w l nf x y {angle 0}} {
    place $name sg13_hv_nmos $x $y w $w l $l nf $nf m 1 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
    centre $name $x $y $angle
}

# SINK ARRAY
# Four rows of sixteen unit sinks with a dummy at each row end. Each unit has a partner of its
# bit mirrored through the array's centre. The LSB sits next to the centre and its partner is
# the dummy (d) on the other side.
set pattern {
    {4 5 2 5 4 5 3 5 4 5 1 5 4 5 3 5}
    {5 4 5 3 5 4 5 0 5 4 5 3 5 4 5 2}
    {2 5 4 5 3 5 4 5 d 5 4 5 3 5 4 5}
    {5 3 5 4 5 1 5 4 5 3 5 4 5 2 5 4}
}
set rows 4
set columns 16
set pitch_x 5.0
set pitch_y 6.0
set contact_x 2.19

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set bit($row,$column) [lindex $pattern $row $column]
        set mirrored [lindex $pattern [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
        if {$bit($row,$column) ne $mirrored && "$bit($row,$column)$mirrored" ni {0d d0}} {
            error "unit at row $row column $column has no mirrored partner"
        }
    }
}

# Slots 0 and 17 hold the row-end dummies. Under each row runs a Metal2 track for every bit.
proc slot_x {slot} {return [expr {$slot * $::pitch_x}]}
proc row_y {row} {return [expr {$row * $::pitch_y}]}
proc track_y {row bit} {return [expr {[row_y $row] - 1.1 - 0.55 * (5 - $bit)}]}

set left_x [expr {[slot_x 0] - 4.3}]
set right_x [expr {[slot_x [expr {$columns + 1}]] + 2.8}]
set vbdac_x [expr {[slot_x 0] - 3.3}]

for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]

    # substrate tie and vss rail
    tap p [expr {$left_x + 0.6}] [expr {$y - 4.8}] $right_x [expr {$y - 4.3}] 0.0
    rect metal1 $left_x [expr {$y - 4.8}] $right_x [expr {$y - 4.3}]

    set rail_start ""
    for {set slot 0} {$slot < $columns + 2} {incr slot} {
        set x [slot_x $slot]
        if {$slot == 0 || $slot == $columns + 1} {
            set role d
        } else {
            set role $bit($row,[expr {$slot - 1}])
        }
        nmos sink_r${row}_s${slot} 1.0 4.0 1 $x $y

        # source to the rail
        rect metal1 [expr {$x + 2.06}] [expr {$y - 4.5}] [expr {$x + 2.32}] [expr {$y - 0.4}]

        if {$role eq "d"} {
            # drain and gate to vss as well
            rect metal1 [expr {$x - 2.32}] [expr {$y - 4.5}] [expr {$x - 2.06}] [expr {$y - 0.4}]
            rect metal1 [expr {$x + 1.9}] [expr {$y + 0.3}] [expr {$x + 2.32}] [expr {$y + 0.705}]
            if {$rail_start ne ""} {
                lappend rails($row) [list $rail_start [expr {$x - 3.02}]]
                set rail_start ""
            }
        } else {
            set track [track_y $row $role]
            rect metal1 [expr {$x - 2.32}] [expr {$track - 0.15}] [expr {$x - 2.06}] [expr {$y - 0.4}]
            via via1 [expr {$x - $contact_x}] $track
            if {$rail_start eq ""} {set rail_start [expr {$x - 1.98}]}
        }
    }
}

# gate rails on vbdac; a gap at a dummy is bridged on Metal2
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    set previous ""
    foreach rail $rails($row) {
        lassign $rail x1 x2
        rect metal1 $x1 [expr {$y + 0.545}] $x2 [expr {$y + 0.845}]
        if {$previous eq ""} {
            via via1 [expr {$x1 + 0.2}] [expr {$y + 0.695}]
            rect metal2 $vbdac_x [expr {$y + 0.545}] [expr {$x1 + 0.35}] [expr {$y + 0.845}]
        } else {
            via via1 [expr {$previous - 0.2}] [expr {$y + 0.695}]
            via via1 [expr {$x1 + 0.2}] [expr {$y + 0.695}]
            rect metal2 [expr {$previous - 0.35}] [expr {$y + 0.545}] [expr {$x1 + 0.35}] [expr {$y + 0.845}]
        }
        set previous $x2
    }
}

# vss and vbdac at the left edge
set top_y [row_y [expr {$rows - 1}]]
rect metal1 $left_x [expr {-4.8}] [expr {$left_x + 0.5}] [expr {$top_y - 4.3}]
rect metal2 $vbdac_x 0.545 [expr {$vbdac_x + 0.3}] [expr {$top_y + 0.845}]

# CASCODES AND STEERING SWITCHES
# One row under the array holds each bit's cascode, turned to lie along the row, and then its
# pair of switches, whose middle diffusion is the cascode's drain node. A cascode needs no
# matching, so it is drawn as one finger of the bit's whole width (LVS compares W and L only).
# Unit fingers would put 57 more devices into every extracted bench.
set row_c -8.3
set switch_y [expr {$row_c + 0.6}]
set trim_a_y [expr {$row_c - 2.1}]
set trim_b_y [expr {$row_c - 2.65}]
set switch_width {1.0 1.0 1.0 2.0 2.0 4.0}
set array_x [expr {[slot_x [expr {$columns + 1}]] / 2.0}]
set group_x -1.0

foreach k {0 1 2 3 4 5} {
    set width [expr {double(1 << $k)}]
    # turned clockwise, so drain on top, source below and gate at the right end
    set x [expr {$group_x + ($width + 0.55) / 2.0}]
    nmos cascode$k $width 1.0 1 $x $row_c 90
    set strip_x1 [expr {$x - $width / 2.0 - 0.025}]
    set strip_x2 [expr {$x + $width / 2.0 - 0.165}]
    set gate_x [expr {$x + $width / 2.0 + 0.195}]

    # gate up to vbnc
    rect metal1 [expr {$gate_x - 0.15}] [expr {$row_c - 0.48}] [expr {$gate_x + 0.15}] [expr {$row_c + 0.48}]
    via via1 $gate_x $row_c

    # bit bus lands on the source nearest the array's centre
    set bus($k) [expr {max($strip_x1 + 0.15, min($strip_x2 - 0.15, $array_x))}]

    # switch pair: D0 on trim_a, S1 on the cascode drain, D2 on trim_b
    set sx [expr {$x + ($width + 0.55) / 2.0 + 0.6 + 1.03}]
    nmos switch$k [lindex $switch_width $k] 0.5 2 $sx $switch_y
    set w [lindex $switch_width $k]
    set contact_bottom [expr {$switch_y - 0.025 - $w / 2.0}]
    set gate_top [expr {$switch_y + 0.205 + $w / 2.0}]
    via via1 [expr {$strip_x2 - 0.155}] [expr {$row_c + 0.69}]
    rect metal2 [expr {$strip_x2 - 0.305}] [expr {$row_c + 0.54}] [expr {$sx + 0.15}] [expr {$row_c + 0.84}]
    via via1 $sx [expr {$row_c + 0.69}]
    rect metal1 [expr {$sx - 1.01}] [expr {$trim_a_y - 0.15}] [expr {$sx - 0.75}] [expr {$contact_bottom + 0.1}]
    via via1 [expr {$sx - 0.88}] $trim_a_y
    rect metal1 [expr {$sx + 0.75}] [expr {$trim_b_y - 0.15}] [expr {$sx + 1.01}] [expr {$contact_bottom + 0.1}]
    via via1 [expr {$sx + 0.88}] $trim_b_y
    rect metal1 [expr {$sx - 0.67}] [expr {$gate_top - 0.16}] [expr {$sx - 0.21}] [expr {$gate_top + 0.2}]
    pin b$k metal1 [expr {$sx - 0.67}] [expr {$gate_top - 0.16}] [expr {$sx - 0.21}] [expr {$gate_top + 0.2}]
    rect metal1 [expr {$sx + 0.21}] [expr {$gate_top - 0.16}] [expr {$sx + 0.67}] [expr {$gate_top + 0.2}]
    pin b${k}_b metal1 [expr {$sx + 0.21}] [expr {$gate_top - 0.16}] [expr {$sx + 0.67}] [expr {$gate_top + 0.2}]

    set group_x [expr {$sx + 1.03 + 1.0}]
}
set row_end [expr {$group_x - 1.0}]

# vbnc, trim_a and trim_b along the row
rect metal2 -1.0 [expr {$row_c - 0.15}] $row_end [expr {$row_c + 0.15}]
rect metal2 -1.0 [expr {$trim_a_y - 0.15}] $row_end [expr {$trim_a_y + 0.15}]
rect metal2 -1.0 [expr {$trim_b_y - 0.15}] $row_end [expr {$trim_b_y + 0.15}]

# BIT BUSES
# Each bit's Metal3 bus drops from the array's tracks straight onto its cascode's source.
set track_x1 [expr {[slot_x 1] - 2.32}]
set track_x2 [expr {[slot_x $columns] + 2.32}]
foreach k {5 4 3 2 1 0} {
    set track_x1 [expr {min($track_x1, $bus($k) - 0.3)}]
    set track_x2 [expr {max($track_x2, $bus($k) + 0.3)}]
}
for {set row 0} {$row < $rows} {incr row} {
    foreach k {5 4 3 2 1 0} {
        set track [track_y $row $k]
        rect metal2 $track_x1 [expr {$track - 0.15}] $track_x2 [expr {$track + 0.15}]
        via via2 $bus($k) $track
    }
}
foreach k {5 4 3 2 1 0} {
    set x $bus($k)
    set y [expr {$row_c - 0.69}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {[track_y [expr {$rows - 1}] $k] + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y
    via via2 $x $y
}

# PORTS
pin vss metal1 $left_x -4.8 [expr {$left_x + 0.5}] [expr {$top_y - 4.3}]
pin vbdac metal2 $vbdac_x 0.545 [expr {$vbdac_x + 0.3}] [expr {$top_y + 0.845}]
pin vbnc metal2 -1.0 [expr {$row_c - 0.15}] $row_end [expr {$row_c + 0.15}]
pin trim_a metal2 -1.0 [expr {$trim_a_y - 0.15}] $row_end [expr {$trim_a_y + 0.15}]
# vdda reaches no device here, so a lone pad carries its pin
rect metal2 $left_x [expr {$trim_b_y - 0.15}] [expr {$left_x + 0.6}] [expr {$trim_b_y + 0.45}]
pin vdda metal2 $left_x [expr {$trim_b_y - 0.15}] [expr {$left_x + 0.6}] [expr {$trim_b_y + 0.45}]
pin trim_b metal2 -1.0 [expr {$trim_b_y - 0.15}] $row_end [expr {$trim_b_y + 0.15}]

finish

# PETAL_CMP
begin petal_cmp
set to_metal3 {via1 0.045 via2 0.1}   ;# pads of 0.29 um and 0.4 um meet the minimum areas

# A device is placed with its gate centre at (x, y). The gate contact sits on top, or below
# with side "bottom". Its geometry is kept for the wiring.
proc device {name type x y w l nf {side top}} {
    global geometry
    if {$side eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    place $name $type $x $y w $w l $l nf $nf m 1 guard 0 conn_gates 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {$type eq "sg13_hv_pmos"} {
        set bottom [expr {$y - $height / 2.0}]
    } elseif {$side eq "top"} {
        set bottom [expr {$y + $w / 2.0 + 0.37 - $height}]
    } else {
        set bottom [expr {$y - $w / 2.0 - 0.37}]
    }
    move to [fmt [expr {$x - $width / 2.0}]] [fmt $bottom]
    select clear
    set geometry($name) [list $x $y $w $l $nf $side]
}

# x of source or drain strip i, counted from the left
proc strip {name i} {
    global geometry
    lassign $geometry($name) x y w l nf
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# y of the gate contact row
proc gate_y {name} {
    global geometry
    lassign $geometry($name) x y w l nf side
    if {$side eq "top"} {return [expr {$y + $w / 2.0 + 0.22}]}
    return [expr {$y - $w / 2.0 - 0.22}]
}

# Metal1 across every gate contact of the device
proc gate_bar {name} {
    global geometry
    lassign $geometry($name) x y w l nf side
    set reach [expr {$nf * ($l + 0.38) / 2.0 - 0.21}]
    set gy [gate_y $name]
    rect metal1 [expr {$x - $reach}] [expr {$gy - 0.08}] [expr {$x + $reach}] [expr {$gy + 0.08}]
}

# Gate bar, then a Metal1 stub from its centre to y with vias there
proc gate_to {name y {cuts {via1 0.045}}} {
    global geometry
    lassign $geometry($name) x
    gate_bar $name
    set gy [gate_y $name]
    rect metal1 [expr {$x - 0.13}] [expr {min($gy, $y)}] [expr {$x + 0.13}] [expr {max($gy, $y)}]
    stack $x $y $cuts
}

# Strip i extended in Metal1 to y
proc strip_to {name i y} {
    global geometry
    lassign $geometry($name) x yc w
    set edge [expr {$w / 2.0 - 0.07}]
    set sx [strip $name $i]
    if {$y > $yc} {
        rect metal1 [expr {$sx - 0.13}] [expr {$yc + $edge - 0.1}] [expr {$sx + 0.13}] $y
    } else {
        rect metal1 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] [expr {$yc - $edge + 0.1}]
    }
}

# ROWS
# Tail below the input pair, then the pair with the swap gates, the NMOS latch row with its
# gates below, and the PMOS row with its gates above.
set y_tail -10
set y_pair 0
set y_nmos 7.5
set y_pmos 14.5

# TAIL
device tail sg13_hv_nmos 0 $y_tail 1 3 1

# INPUT PAIR
# ABBA in one row: A is xm1 (gate pos, drain dp), B is xm2 (gate neg, drain dn), each half
# of 2 fingers; the outer strips of every half are the tail. Dummies close the row.
device pair_a1 sg13_hv_nmos -6 $y_pair 5 1 2
device pair_b1 sg13_hv_nmos -2 $y_pair 5 1 2
device pair_b2 sg13_hv_nmos 2 $y_pair 5 1 2
device pair_a2 sg13_hv_nmos 6 $y_pair 5 1 2
device dummy_l sg13_hv_nmos -9.5 $y_pair 5 1 1 bottom
device dummy_r sg13_hv_nmos 9.5 $y_pair 5 1 1 bottom

# INPUT SWAP
# pos side on the left, neg side on the right, mirrored
device swap_snp sg13_hv_nmos -17.5 $y_pair 3 0.45 2
device swap_sxn sg13_hv_nmos -14.5 $y_pair 3 0.45 2
device swap_sxp sg13_hv_nmos 14.5 $y_pair 3 0.45 2
device swap_snn sg13_hv_nmos 17.5 $y_pair 3 0.45 2
device swap_spp sg13_hv_pmos -28.5 $y_pair 3 0.45 4
device swap_sxnp sg13_hv_pmos -24 $y_pair 3 0.45 4
device swap_sxpp sg13_hv_pmos 24 $y_pair 3 0.45 4
device swap_spn sg13_hv_pmos 28.5 $y_pair 3 0.45 4

# NMOS ROW
device buf_n2 sg13_hv_nmos -10 $y_nmos 2 0.45 1 bottom
device latch_n3 sg13_hv_nmos -2.5 $y_nmos 2 1 2 bottom
device latch_n4 sg13_hv_nmos 2.5 $y_nmos 2 1 2 bottom
device buf_p2 sg13_hv_nmos 10 $y_nmos 2 0.45 1 bottom
device sr_a3 sg13_hv_nmos 15 $y_nmos 1 0.45 1 bottom
device sr_a4 sg13_hv_nmos 17 $y_nmos 1 0.45 1 bottom
device sr_b4 sg13_hv_nmos 19 $y_nmos 1 0.45 1 bottom
device sr_b3 sg13_hv_nmos 21 $y_nmos 1 0.45 1 bottom
device down_n1 sg13_hv_nmos 25 $y_nmos 0.5 0.45 1 bottom
device down_n2 sg13_hv_nmos 27.5 $y_nmos 1 0.45 1 bottom

# PMOS ROW
device buf_n1 sg13_hv_pmos -10 $y_pmos 0.5 0.45 1
device reset_3 sg13_hv_pmos -7.5 $y_pmos 1 0.45 1
device reset_1 sg13_hv_pmos -5.5 $y_pmos 1 0.45 1
device latch_p5 sg13_hv_pmos -2.5 $y_pmos 2 1 2
device latch_p6 sg13_hv_pmos 2.5 $y_pmos 2 1 2
device reset_2 sg13_hv_pmos 5.5 $y_pmos 1 0.45 1
device reset_4 sg13_hv_pmos 7.5 $y_pmos 1 0.45 1
device buf_p1 sg13_hv_pmos 10 $y_pmos 0.5 0.45 1
device sr_a1 sg13_hv_pmos 15 $y_pmos 2 0.45 1
device sr_a2 sg13_hv_pmos 17 $y_pmos 2 0.45 1
device sr_b2 sg13_hv_pmos 19 $y_pmos 2 0.45 1
device sr_b1 sg13_hv_pmos 21 $y_pmos 2 0.45 1
device down_p1 sg13_hv_pmos 25 $y_pmos 1 0.45 1
device down_p2 sg13_hv_pmos 27.5 $y_pmos 2 0.45 1

select clear

# WELLS AND TAPS
# vdda well of the PMOS row, the down-shifter's own vddl well, and one vdda well for each
# group of swap PMOS
rect nwell -13.5 12.7 22.3 16.3
rect nwell 23.7 12.7 30.3 16.3
rect nwell -31.2 -3.5 -21.4 2.2
rect nwell 21.4 -3.5 31.2 2.2
tap n -12.8 13.8 -12.2 15.2
tap n 12.2 13.8 12.8 15.2
tap n 29.0 13.8 29.6 15.2
tap n -30.5 -2.8 -22.2 -2.4
tap n 22.2 -2.8 30.5 -2.4
tap p -12.3 -3.4 12.3 -3.0
tap p -3.0 -11.4 3.3 -11.0
tap p -12.8 6.3 -12.2 8.7
tap p 12.2 6.3 12.8 8.7

# VSS
# tail source and dummies onto the taps, the taps joined by Metal1 and Metal3
strip_to tail 1 -11.2
vwire metal1 3.1 -11.2 -3.2
foreach name {dummy_l dummy_r} {
    set x [strip $name 0]
    rect metal1 [expr {$x - 0.13}] -3.45 [expr {$x + 1.51}] -2.3
}
foreach x {-12 12} {
    stack $x -3.2 $to_metal3
    vwire metal3 $x -3.2 6.8 0.28
    via via2 $x 6.8 0.1
}
hwire metal2 6.8 -12.5 12.5
vwire metal2 12.5 6.8 7.5 0.28
hwire metal2 7.5 12.5 27.085
foreach x {-12.5 12.5} {via via1 $x 6.8 0.045}
rect metal2 -12.645 6.6 -11.8 7.0
rect metal2 11.8 6.6 12.645 7.0
foreach {name i} {buf_n2 1 buf_p2 0} {via via1 [strip $name $i] 6.8 0.045}
foreach {name i} {sr_a3 0 sr_a4 0 sr_b4 1 sr_b3 1 down_n1 1 down_n2 0} {
    via via1 [strip $name $i] $y_nmos 0.045
}

# VDDA AND VDDL
hwire metal2 $y_pmos -31.5 22.5
foreach {name i} {buf_n1 1 reset_3 0 reset_1 0 latch_p5 1 latch_p6 1 reset_2 1 reset_4 1
                  buf_p1 0 sr_a1 0 sr_b1 1} {
    via via1 [strip $name $i] $y_pmos 0.045
}
foreach x {-12.5 12.5} {via via1 $x $y_pmos 0.045}
hwire metal2 $y_pmos 25.415 29.3
via via1 [strip down_p1 1] $y_pmos 0.045
via via1 [strip down_p2 0] $y_pmos 0.045
via via1 29.3 $y_pmos 0.045

# Swap wells: the left one straight down in Metal3, the right one over the vddl bar in Metal4.
rect metal1 -31.65 -2.85 -30.5 -2.35
rect metal1 30.5 -2.85 31.65 -2.35
foreach x {-31.5 31.5} {
    stack $x -2.6 $to_metal3
    vwire metal3 $x -2.6 $y_pmos 0.28
}
via via2 -31.5 $y_pmos 0.1
via via3 31.5 $y_pmos 0.1
hwire metal4 $y_pmos 22.5 31.5 0.4
via via2 22.5 $y_pmos 0.1
via via3 22.5 $y_pmos 0.1

# TAIL
# Two tail bars enclose the drain bars, so dp and dn see the tail and each other alike.
foreach name {pair_a1 pair_b1 pair_b2 pair_a2} {
    foreach i {0 2} {
        via via1 [strip $name $i] -2.0 0.045
        via via1 [strip $name $i] 2.0 0.045
    }
}
hwire metal2 -2.0 -7.38 7.38
hwire metal2 2.0 -7.38 7.38
stack [strip tail 0] $y_tail $to_metal3
vwire metal3 [strip tail 0] $y_tail -2.0 0.28
via via2 [strip tail 0] -2.0 0.1

# PAIR DRAINS
hwire metal2 -0.8 -7.085 7.085
hwire metal2 0.8 -7.085 7.085
via via1 -6 -0.8 0.045
via via1 6 -0.8 0.045
via via1 -2 0.8 0.045
via via1 2 0.8 0.045

# PAIR GATES
gate_bar pair_a1
gate_bar pair_a2
rect metal1 -3.17 2.64 3.17 2.80
gate_to pair_a1 3.6
gate_to pair_a2 3.6
gate_bar pair_b1
gate_bar pair_b2
vwire metal1 0 2.72 4.2
via via1 0 4.2 0.045
# pos and neg lines of equal length
hwire metal2 3.6 -12.8 6
hwire metal2 4.2 -6 12.8

# SWAP GATES
hwire metal2 2.5 -31 31
hwire metal2 3.0 -31 31
foreach name {swap_sxn swap_spp swap_sxp swap_spn} {gate_to $name 2.5}
foreach name {swap_snp swap_sxnp swap_snn swap_sxpp} {gate_to $name 3.0}

# SWAP OUTPUTS
# pos and neg bars over the swap devices, up to the lines above the pair in Metal3
hwire metal2 1.0 -29.33 -12.8
hwire metal2 1.0 12.8 29.33
foreach {name i} {swap_spp 1 swap_spp 3 swap_sxnp 1 swap_sxnp 3 swap_snp 1 swap_sxn 1
                  swap_sxp 1 swap_snn 1 swap_sxpp 1 swap_sxpp 3 swap_spn 1 swap_spn 3} {
    via via1 [strip $name $i] 1.0 0.045
}
foreach {x y} {-12.8 3.6 12.8 4.2} {
    via via2 $x 1.0 0.1
    vwire metal3 $x 1.0 $y 0.28
    via via2 $x $y 0.1
}

# INPUTS
# inp and inn lines below the pair, to both swap groups. A vss line runs on each side of the
# pair of lines, so the clock, the tail and the swap wells couple to neither.
hwire metal2 -4.0 -32 20.6
hwire metal2 -4.6 -32 20.2
hwire metal2 -5.4 -32 20.2
hwire metal2 -6.0 -32 20.6
foreach y {-4.0 -6.0} {via via1 3.1 $y 0.045}
hwire metal2 0 -30.16 -16.67
hwire metal2 -1.0 -25.66 -13.67
hwire metal2 0 16.67 30.16
hwire metal2 -1.0 13.67 25.66
foreach {name i y} {swap_spp 0 0 swap_spp 2 0 swap_spp 4 0 swap_snp 0 0 swap_snp 2 0
                    swap_sxnp 0 -1 swap_sxnp 2 -1 swap_sxnp 4 -1 swap_sxn 0 -1 swap_sxn 2 -1
                    swap_snn 0 0 swap_snn 2 0 swap_spn 0 0 swap_spn 2 0 swap_spn 4 0
                    swap_sxp 0 -1 swap_sxp 2 -1 swap_sxpp 0 -1 swap_sxpp 2 -1 swap_sxpp 4 -1} {
    via via1 [strip $name $i] $y 0.045
}
foreach {x y0 y1} {-19.4 0 -4.6 -20.2 -1.0 -5.4 19.4 0 -5.4 20.2 -1.0 -4.6} {
    via via2 $x $y0 0.1
    vwire metal3 $x $y0 $y1 0.28
    via via2 $x $y1 0.1
}

# LATCH
# drains of each side straight up in Metal1, cross-coupling over Metal3
foreach x {-3.88 -1.12 1.12 3.88} {vwire metal1 $x 8.3 13.7}
strip_to reset_1 1 12.77
strip_to reset_2 0 12.77
rect metal1 -5.215 12.77 -3.75 13.03
rect metal1 3.75 12.77 5.215 13.03
hwire metal2 9.5 -10 2.5
hwire metal2 10.2 -2.5 10
foreach x {-3.88 -1.12} {via via1 $x 9.5 0.045}
foreach x {1.12 3.88} {via via1 $x 10.2 0.045}
foreach {name x track} {latch_n3 -2.5 10.2 latch_n4 2.5 9.5 buf_n2 -10 9.5 buf_p2 10 10.2} {
    gate_to $name 5.6 $to_metal3
    vwire metal3 $x 5.6 16.4 0.28
    via via2 $x $track 0.1
}
foreach name {latch_p5 latch_p6 buf_n1 buf_p1} {gate_to $name 16.4 $to_metal3}

# PAIR DRAINS UP
# dp and dn in Metal3 to the NMOS latch sources and the reset devices
foreach {side x} {-1 -7.085 1 7.085} {
    via via2 $x [expr {$side * 0.8}] 0.1
    vwire metal3 $x [expr {$side * 0.8}] 11.4 0.28
    via via2 $x 7.5 0.1
    hwire metal2 7.5 $x [expr {$side * 2.5}]
    via via1 [expr {$side * 2.5}] 7.5 0.045
    stack $x 11.4 $to_metal3
}
strip_to reset_3 1 11.25
strip_to reset_4 0 11.25

# RESET
# The clock line covers both buffer gate stacks, so it couples to latn and latp alike.
hwire metal2 17.1 -10.5 33
foreach name {reset_1 reset_2 reset_3 reset_4} {gate_to $name 17.1}

# BUFFERS
vwire metal1 -10.415 8.3 14.4
vwire metal1 10.415 8.3 14.4

# SR LATCH
vwire metal1 17.415 7.8 13.7
vwire metal1 18.585 7.8 13.7
strip_to sr_a3 1 8.83
strip_to sr_b3 0 8.83
rect metal1 15.285 8.57 17.545 8.83
rect metal1 18.455 8.57 20.715 8.83
strip_to sr_a1 1 12.77
strip_to sr_a2 0 12.77
strip_to sr_b2 1 12.77
strip_to sr_b1 0 12.77
rect metal1 15.285 12.77 16.715 13.03
rect metal1 19.285 12.77 20.715 13.03
foreach name {sr_a3 sr_a4 sr_b4 sr_b3 down_n1 down_n2} {gate_to $name 5.6 $to_metal3}
foreach name {sr_a1 sr_a2 sr_b2 sr_b1 down_p1 down_p2} {gate_to $name 16.4 $to_metal3}
foreach x {15 17 19 21 25 27.5} {vwire metal3 $x 5.6 16.4 0.28}
hwire metal2 10.9 10.415 15
via via1 10.415 10.9 0.045
via via2 15 10.9 0.1
hwire metal2 10.9 17 18.585
via via2 17 10.9 0.1
via via1 18.585 10.9 0.045
hwire metal2 11.6 17.415 25
via via1 17.415 11.6 0.045
via via2 19 11.6 0.1
via via2 25 11.6 0.1
hwire metal2 12.3 -10.415 21
via via1 -10.415 12.3 0.045
via via2 21 12.3 0.1

# DOWN-SHIFT
vwire metal1 24.585 7.6 14.1
vwire metal1 27.915 7.8 13.7
hwire metal2 10.9 24.585 27.5
via via1 24.585 10.9 0.045
via via2 27.5 10.9 0.1

# CLOCK
# from the tail's gate along the bottom, up the right edge and across the top to the resets
gate_to tail -8.0
hwire metal2 -8.0 0 33
via via2 33 -8.0 0.1
vwire metal3 33 -8.0 17.1 0.28
via via2 33 17.1 0.1

# PORTS
# clk_b is unused inside and has a pin of its own.
pad metal2 33 -9.5 0.4
pin inp metal2 -31.8 -4.6
pin inn metal2 -31.8 -5.4
pin swap metal2 -30.8 2.5
pin swap_b metal2 -30.8 3.0
pin clk metal2 32.5 -8.0
pin clk_b metal2 33 -9.5
pin out metal1 27.915 10.0
pin vdda metal2 0 $y_pmos
pin vddl metal2 28.2 $y_pmos
pin vss metal2 0 6.8

finish
quit -noprompt
