source [file join [file dirname [info script]] procs.tcl]

# The blocks come from their own GDS, read-only, so the macro holds them exactly as each was
# checked. Magic runs in build/layout/petal_channel.
gds readonly true
foreach cell {petal_pixel petal_sink petal_lsf petal_cds petal_buf petal_tdac petal_cmp petal_lsup petal_bias} {
    gds read ../$cell.gds
}
begin petal_channel

# HELPERS
# A block instance with its origin at x y, mirrored left to right (h) or upside down (v).
proc block {name cell x y {orientation ""}} {
    global origin
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [fmt $x] [fmt $y]
    identify $name
    select clear
    set origin($name) [list $x $y $orientation]
}

# a point of a block, in the macro's coordinates
proc at {name lx ly} {
    lassign $::origin($name) x y orientation
    switch -- $orientation {
        h {return [list [expr {$x - $lx}] [expr {$y + $ly}]]}
        v {return [list [expr {$x + $lx}] [expr {$y - $ly}]]}
        default {return [list [expr {$x + $lx}] [expr {$y + $ly}]]}
    }
}

# vertical wire that ends exactly at y1 and y2, for pins on an edge
proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Manhattan wire through the points x1 y1 x2 y2 ...
proc path {layer width args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x1 == $x2} {
            vwire $layer $x1 $y1 $y2 $width
        } else {
            hwire $layer $y1 $x1 $x2 $width
        }
    }
}

# cuts from metal from up to metal to, each metal padded to its minimum area
proc up {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        if {$k <= 4} {
            via via$k $x $y 0.1
        } elseif {$k == 5} {
            via via5 $x $y 0.2 0.62
            pad metal6 $x $y 1.8
        } else {
            pad metal6 $x $y 2.4
            via via6 $x $y 0.0 1.9
            pad metal7 $x $y 2.4
        }
    }
}

set top_y 535.0

# PLACEMENT
# The logic side is the bottom edge: the ten up-shifters in a row, with the routing channel of
# their outputs above. The bias sits on top, mirrored, so that its pins at its lower right
# corner face the channel between petal_cds and petal_buf. petal_buf is upside down, so that hold
# reaches its input from above and the trim lines from below, and the two never cross.
block pixel petal_pixel 50.0 523.0
block sink petal_sink 50.0 390.0
block lsf petal_lsf 40.0 370.0
block cds petal_cds 240.0 216.0
block buf petal_buf 439.15 188.0 v
block tdac petal_tdac 412.0 66.5
block cmp petal_cmp 510.14 177.725
block bias petal_bias 393.0 474.25 h

set shifters {clamp sample t0 t1 t2 t3 t4 t5 swap cmpclk}
set shifter_y 14.0
set i 0
foreach name $shifters {
    block up_$name petal_lsup [expr {300.0 + 24.0 * $i}] $shifter_y
    incr i
}

# SUPPLY STRAPS AND TRUNKS
# vss on Metal4 and vdda on Metal5: both along the top edge, where their pins are, and down
# each side. The west trunks sit side by side so that a via stack to vdda clears vss.
rect metal4 2.0 531.0 566.0 535.0
rect metal5 2.0 531.0 566.0 535.0
rect metal4 2.0 60.0 6.0 535.0
rect metal5 8.0 60.0 12.0 535.0
rect metal4 562.0 10.0 566.0 535.0
rect metal5 562.0 10.0 566.0 535.0

# UP-SHIFTER ROW
# vss on the cells' own Metal1 rail, vddl on Metal2 and vdda on Metal3 above the row.
set row_x1 [expr {300.0 - 1.45}]
set vss_row [expr {$shifter_y - 0.75}]
set vddl_row [expr {$shifter_y + 9.2}]
set vdda_row [expr {$shifter_y + 10.6}]
hwire metal1 $vss_row $row_x1 564.0 0.6
up 564.0 $vss_row 1 4
hwire metal2 $vddl_row 294.0 538.84 0.6
hwire metal3 $vdda_row $row_x1 532.0 0.6
up 532.0 $vdda_row 3 5
hwire metal5 $vdda_row 532.0 564.0 1.0
vline metal2 294.0 0.0 $vddl_row 0.3
pin vddl metal2 293.85 0.0 294.15 0.4

foreach name $shifters {
    lassign [at up_$name 0 0] x y
    via via1 [expr {$x - 0.4}] [expr {$y + 7.35}] 0.1
    vwire metal2 [expr {$x - 0.4}] [expr {$y + 7.35}] $vddl_row 0.3
    via via1 [expr {$x + 8.5}] [expr {$y + 7.35}] 0.1
    via via2 [expr {$x + 8.5}] [expr {$y + 7.35}] 0.1
    vwire metal3 [expr {$x + 8.5}] [expr {$y + 7.35}] $vdda_row 0.3

    # input from the bottom edge
    set xin [expr {$x - 1.6}]
    vline metal3 $xin 0.0 [expr {$y + 3.0}] 0.3
    up $xin [expr {$y + 3.0}] 1 3
    hwire metal1 [expr {$y + 3.0}] $xin $x 0.3
    pin $name metal3 [expr {$xin - 0.15}] 0.0 [expr {$xin + 0.15}] 0.4
}

# SHIFTED LINES
# Each output rises on Metal4 to a Metal5 track of its own, and reaches its block on a Metal3
# leg that drops from the block. Legs and risers never share an x.
proc track {k} {return [expr {28.0 + 1.2 * $k}]}
proc riser {shifter side} {
    lassign [at up_$shifter 0 0] x y
    set x [expr {$x + ($side eq "out" ? 10.585 : 13.415)}]
    up $x [expr {$y + 5.3}] 2 4
    return $x
}
proc shifted {k shifter side leg_x leg_y} {
    set y [track $k]
    set x [riser $shifter $side]
    vwire metal4 $x [expr {$::shifter_y + 5.3}] $y 0.4
    up $x $y 4 5
    hwire metal5 $y $x $leg_x 0.4
    up $leg_x $y 3 5
    vwire metal3 $leg_x $y $leg_y 0.3
}

# petal_cds: switch gates on Metal1 at its bottom edge
set k 0
foreach {shifter side gate} {clamp out 24.0 clamp out_b 32.0 sample out 52.0 sample out_b 44.0} {
    lassign [at cds $gate -40.0] x y
    set leg_y [expr {$y - 1.2}]
    vwire metal1 $x $leg_y $y 0.4
    up $x $leg_y 1 3
    shifted $k $shifter $side $x $leg_y
    incr k
}

# petal_tdac: switch gate pads on Metal1 inside its lower row; a lone cut lands on each pad
foreach {bit shifter pad_x pad_y} {
    b0 t0 1.74 -6.975  b1 t1 7.95 -6.975  b2 t2 16.16 -6.975
    b3 t3 28.37 -6.475 b4 t4 48.58 -6.475 b5 t5 84.79 -5.475
} {
    foreach side {out out_b} dx {0.0 0.88} {
        lassign [at tdac [expr {$pad_x + $dx}] $pad_y] x y
        via via1 $x $y
        pad metal2 $x $y 0.4
        via via2 $x $y 0.1
        shifted $k $shifter $side $x $y
        incr k
    }
}

# petal_cmp: swap and clock lines leave its right edge on Metal2, each reaching a little further
# than the line below it, so that no leg crosses a line
foreach {shifter side line_y width end_x leg_x} {
    swap out 2.5 0.29 31.14 549.0  swap out_b 3.0 0.29 31.14 550.5
    cmpclk out -8.0 0.4 33.2 547.5  cmpclk out_b -9.5 0.3 33.2 546.0
} {
    lassign [at cmp $end_x $line_y] x y
    hwire metal2 $y $x [expr {$leg_x + 0.05}] $width
    via via2 $leg_x $y
    shifted $k $shifter $side $leg_x $y
    incr k
}

# COMPARATOR
# out, from the buffer straight into the comparator's inp, and up to its pin
lassign [at buf 27.15 14.875] x1 y_out
lassign [at cmp -32.14 -4.6] x2
hwire metal2 $y_out $x1 $x2 0.3
set out_x 468.0
via via2 $out_x $y_out 0.1
vline metal3 $out_x $y_out $top_y 0.4
pin out metal3 [expr {$out_x - 0.2}] [expr {$top_y - 0.4}] [expr {$out_x + 0.2}] $top_y

# decision, on Metal2 from its Metal1 strip to a leg down to the bottom edge
lassign [at cmp 27.92 15.2] x y
via via1 $x $y
set cmp_x 553.0
hwire metal2 $y [expr {$x - 0.15}] [expr {$cmp_x + 0.1}] 0.3
via via2 $cmp_x $y
vline metal3 $cmp_x 0.0 [expr {$y + 0.15}] 0.3
pin cmp metal3 [expr {$cmp_x - 0.15}] 0.0 [expr {$cmp_x + 0.15}] 0.4

# supplies: vddl down to the row's strap, vss out to the east trunk, vdda up to its strap
lassign [at cmp 28.7 14.5] x y
via via2 $x $y
vwire metal3 $x $vddl_row $y 0.3
via via2 $x $vddl_row 0.1
lassign [at cmp 27.0 7.5] x y
hwire metal2 $y $x 564.0 0.28
up 564.0 $y 2 4
set vdda_strap 201.0
set vss_strap 199.5
lassign [at cmp -20.0 14.5] x y
via via2 $x $y 0.1
vwire metal3 $x $y $vdda_strap 0.4
up $x $vdda_strap 3 5

# BUFFER
# vss from its ring at the top, vdda from its well tap on the left edge
lassign [at buf 0.0 -9.3] x y
vwire metal1 $x $y $vss_strap 0.6
up $x $vss_strap 1 4
hwire metal4 $vss_strap $x 564.0 1.0
lassign [at buf -25.1 59.1] x y
up $x $y 1 5
vwire metal5 $x $y $vdda_strap 1.0
hwire metal5 $vdda_strap $x 564.0 1.0

# hold: TopMetal2 from petal_cds's pin down below the block, across to the buffer and down to
# its input on Metal2
lassign [at cds 62.0 -19.0] hold_x
lassign [at buf -27.15 14.275] inp_x hold_y
set hold_via [expr {$inp_x - 4.0}]
rect metal7 [expr {$hold_x - 1.5}] [expr {$hold_y - 1.0}] [expr {$hold_x + 1.5}] [lindex [at cds 0 -17.8] 1]
hwire metal7 $hold_y $hold_x $hold_via 2.0
pad metal7 $hold_via $hold_y 2.4
via via6 $hold_via $hold_y 0.0 1.9
pad metal6 $hold_via $hold_y 2.4
via via5 $hold_via $hold_y 0.2 0.62
stack $hold_via $hold_y {via4 0.25 via3 0.25} 0.5
via via2 $hold_via $hold_y 0.1
hwire metal2 $hold_y $hold_via $inp_x 0.3

# BIAS LINES
# The bias's pins are Metal3 strips along its lower right corner. Lines to the left column turn
# onto Metal4 tracks under the bias; lines to the buffer and the DAC drop down the channel.
foreach net {vref vrst vbdac vbpc vbp vbnc vbn vdda vss} lx {7.4 6.6 5.8 5.0 4.2 3.4 2.6 1.8 1.0} {
    set strip($net) [lindex [at bias $lx 0] 0]
}
set strip_y [lindex [at bias 0 -112.25] 1]
foreach {net track_y west_x} {vref 361.0 205.0 vrst 360.0 40.0 vbpc 359.0 70.0 vbp 358.0 30.0 vbnc 357.0 55.84 vbn 356.0 50.0} {
    set x $strip($net)
    vwire metal3 $x $track_y $strip_y 0.4
    via via3 $x $track_y 0.1
    hwire metal4 $track_y $west_x $x 0.4
    via via3 $west_x $track_y 0.1
    set west($net) [list $west_x $track_y]
}

# Lines that go on down the channel step apart to a 3 um pitch first, to keep their coupling low.
foreach {net lane_x jog_y} {vbdac 379.0 348.0 vbpc 382.0 347.0 vbp 385.0 346.0 vbnc 388.0 345.0 vbn 392.0 344.0} {
    vwire metal3 $strip($net) $jog_y $strip_y 0.4
    via via3 $strip($net) $jog_y 0.1
    hwire metal4 $jog_y $lane_x $strip($net) 0.4
    via via3 $lane_x $jog_y 0.1
    set lane($net) $lane_x
    set lane_top($net) $jog_y
}

# buffer pins on its left edge
foreach net {vbn vbnc vbpc vbp} ly {-7.62 33.02 38.28 62.32} {
    lassign [at buf -27.15 $ly] x y
    vwire metal3 $lane($net) $y $lane_top($net) 0.4
    via via2 $lane($net) $y 0.1
    hwire metal2 $y $lane($net) $x 0.3
}

# DAC: vbnc along its lower edge, vbdac on its left edge
lassign [at tdac -1.0 -8.3] x y
vwire metal3 $lane(vbnc) $y $lane_top(vbnc) 0.4
via via2 $lane(vbnc) $y 0.1
hwire metal2 $y $lane(vbnc) $x 0.3
lassign [at tdac -3.15 18.84] x y
set vbdac_y [expr {$y + 2.66}]
vwire metal3 $lane(vbdac) $vbdac_y $lane_top(vbdac) 0.4
via via2 $lane(vbdac) $vbdac_y 0.1
path metal2 0.3 $lane(vbdac) $vbdac_y $x $vbdac_y $x $y

# trim_a and trim_b: from the DAC's left end up to the buffer on two equal Metal3 lines
foreach net {trim_a trim_b} dac_y {-10.4 -10.95} dac_x {-2.3 -1.3} buf_y {54.3 55.3} {
    lassign [at tdac $dac_x $dac_y] x y
    lassign [at tdac -1.0 $dac_y] x_end
    lassign [at buf -27.15 $buf_y] x_buf y_buf
    hwire metal2 $y [expr {$x - 0.2}] $x_end 0.3
    vwire metal3 $x $y $y_buf 0.3
    if {$net eq "trim_a"} {
        via via2 $x $y 0.1
        via via2 $x $y_buf 0.1
    } else {
        via via2 $x $y
        via via2 $x $y_buf
    }
    hwire metal2 $y_buf [expr {$x - 0.15}] $x_buf 0.3
}

# DAC vss: its left Metal1 edge down to the up-shifters' rail
lassign [at tdac -4.3 3.5] x y
set x_drop [expr {$x - 4.7}]
hwire metal1 $y $x_drop $x 0.5
up $x_drop $y 1 4
vwire metal4 $x_drop $vss_row $y 0.6
up $x_drop $vss_row 1 4

# bias supplies out to the east trunk
vwire metal3 $strip(vss) 352.0 $strip_y 0.4
up $strip(vss) 352.0 3 4
hwire metal4 352.0 $strip(vss) 564.0 1.0
vwire metal3 $strip(vdda) 354.5 $strip_y 0.4
up $strip(vdda) 354.5 3 5
hwire metal5 354.5 $strip(vdda) 564.0 1.0

# LEFT COLUMN
# petal_lsf's input gate and petal_sink's drain join petal_pixel's column on one Metal3 line,
# which goes on up to the col pin.
set col_x 62.0
lassign [at lsf 47.0 5.4] x y
up $x $y 1 3
vwire metal3 $x $y 380.0 0.3
up $x 380.0 3 4
hwire metal4 380.0 $col_x $x 0.4
up $col_x 380.0 3 4
lassign [at sink 9.75 3.0] x y
hwire metal2 $y [expr {$x - 0.15}] [expr {$col_x + 0.15}] 0.3
via via2 $col_x $y 0.1
lassign [at pixel 0.0 -0.95] x y
set y_col [expr {$y - 2.05}]
path metal2 0.3 $x [expr {$y + 0.1}] $x $y_col [expr {$col_x + 0.15}] $y_col
via via2 $col_x $y_col 0.1
vline metal3 $col_x 380.0 $top_y 0.3
pin col metal3 [expr {$col_x - 0.15}] [expr {$top_y - 0.4}] [expr {$col_x + 0.15}] $top_y

# lsf: from petal_lsf's output down to petal_cds's input bar
lassign [at lsf 49.85 1.0] x y
set lsf_x 92.0
lassign [at cds -17.0 30.0] cds_in_x lsf_y
hwire metal2 $y [expr {$x - 0.15}] [expr {$lsf_x + 0.2}] 0.3
via via2 $lsf_x $y 0.1
vwire metal3 $lsf_x $lsf_y $y 0.4
via via3 $lsf_x $lsf_y 0.1
hwire metal4 $lsf_y $lsf_x $cds_in_x 0.4

# bias lines from their tracks up to the gates
foreach {net cell lx ly} {vbp lsf -10.0 6.4 vbpc lsf 30.0 6.4 vbn sink 0.0 4.4 vbnc sink 5.84 4.4} {
    lassign [at $cell $lx $ly] x y
    up $x $y 1 3
    vwire metal3 $x [lindex $west($net) 1] $y 0.3
}
lassign [at pixel 4.865 2.3] x y
lassign $west(vrst) x_vrst y_vrst
via via2 $x $y 0.1
path metal3 0.3 $x_vrst $y_vrst $x_vrst [expr {$y - 5.3}] $x [expr {$y - 5.3}] $x $y

# Pixel pins on the top edge, just above the pixel. The row lines swing the full vdda and
# step 6 um or more away from pd, which they would otherwise kick through their coupling.
lassign [at pixel 2.5 1.55] x y
via via2 $x $y 0.1
vline metal3 $x $y $top_y 0.3
pin pd metal3 [expr {$x - 0.15}] [expr {$top_y - 0.4}] [expr {$x + 0.15}] $top_y
foreach {name lx ly width dx} {row_sel 0.0 4.35 0.3 -5.0 row_rst_n 4.45 2.3 0.26 4.05} {
    lassign [at pixel $lx $ly] x y
    vwire metal1 $x $y [expr {$y + 1.2}] $width
    set y [expr {$y + 1.0}]
    up $x $y 1 3
    set x_pin [expr {$x + $dx}]
    hwire metal3 $y $x $x_pin 0.3
    vline metal3 $x_pin $y $top_y 0.3
    pin $name metal3 [expr {$x_pin - 0.15}] [expr {$top_y - 0.4}] [expr {$x_pin + 0.15}] $top_y
}

# supplies of the left column to the west trunks
foreach {cell lx ly width} {pixel -1.75 2.0 0.6 sink -2.65 -0.95 0.5 lsf -19.85 -1.65 0.5} {
    lassign [at $cell $lx $ly] x y
    hwire metal1 $y 4.0 [expr {$x + 0.15}] $width
    up 4.0 $y 1 4
}
lassign [at pixel 5.9 0.3] x y
hwire metal2 $y [expr {$x - 0.15}] 59.2 0.3
up 59.0 $y 2 5
hwire metal5 $y 10.0 59.0 1.0
lassign [at lsf -19.19 5.0] x y
hwire metal2 $y 10.0 [expr {$x + 0.1}] 0.3
up 10.0 $y 2 5

# petal_cds supplies, west to the trunks
lassign [at cds -12.0 -34.0] x y
hwire metal2 $y 215.0 [expr {$x + 0.2}] 0.6
up 215.0 $y 2 5
hwire metal5 $y 10.0 215.0 1.0
lassign [at cds -12.0 -36.0] x y
hwire metal2 $y 212.0 [expr {$x + 0.2}] 1.0
up 212.0 $y 2 4
hwire metal4 $y 4.0 212.0 1.0

# VREF
# From the bias down to petal_cds and the pin's five decoupling units, and along to the
# comparator's reference filter
set vref_x [lindex $west(vref) 0]
set decoupling_y 96.0
vwire metal3 $vref_x $decoupling_y [lindex $west(vref) 1] 0.4
lassign [at cds -12.0 -26.5] x y
hwire metal3 $y $vref_x [expr {$x + 0.2}] 0.4

# Bottom plates take a Metal4 strap to the west trunk through Via4 under each plate, top plates
# a TopMetal1 strap above the row.
for {set j 0} {$j < 5} {incr j} {
    set cx [expr {45.0 + 31.0 * $j}]
    place cref[expr {$j + 1}] cap_cmim $cx 80.0 w 25.82 l 25.82 nx 1 ny 1
    rect via4 [expr {$cx - 1.0}] 68.2 [expr {$cx + 1.0}] 68.8
    rect metal6 [expr {$cx - 1.0}] 92.0 [expr {$cx + 1.0}] $decoupling_y
}
hwire metal4 68.5 2.0 183.0 1.0
hwire metal6 $decoupling_y 44.0 [expr {$vref_x + 1.0}] 2.0
up $vref_x $decoupling_y 3 6

set vref_y 350.0
set vref_pin_x 396.0
set filter_in_x 547.64
vwire metal3 $strip(vref) $vref_y $strip_y 0.4
via via3 $strip(vref) $vref_y 0.1
hwire metal4 $vref_y $strip(vref) $filter_in_x 0.4
via via3 $vref_pin_x $vref_y 0.1
vline metal3 $vref_pin_x $vref_y $top_y 0.4
pin vref metal3 [expr {$vref_pin_x - 0.2}] [expr {$top_y - 0.4}] [expr {$vref_pin_x + 0.2}] $top_y

# COMPARATOR REFERENCE FILTER
# rsil in five straight 40 um segments in series, above the comparator, and five units on
# vref_cmp beside it
place rcmp rsil 550.0 275.0 w 1.0 l 40 nx 5 snake 0 guard 0 bar 0 vias 0 m 1
foreach {name cx cy} {ccmp1 495.0 222.0 ccmp2 526.0 222.0 ccmp3 495.0 253.0 ccmp4 526.0 253.0 ccmp5 495.0 284.0} {
    place $name cap_cmim $cx $cy w 25.82 l 25.82 nx 1 ny 1
    set strap_y [expr {$cy - 11.5}]
    rect via4 [expr {$cx - 1.0}] [expr {$strap_y - 0.3}] [expr {$cx + 1.0}] [expr {$strap_y + 0.3}]
    if {$cx < 510.0} {
        rect metal6 506.0 [expr {$cy - 1.0}] 511.5 [expr {$cy + 1.0}]
    } else {
        rect metal6 509.5 [expr {$cy - 1.0}] 515.0 [expr {$cy + 1.0}]
    }
}
foreach y {210.5 241.5 272.5} {hwire metal4 $y 480.0 564.0 1.0}

# segments joined alternately at their lower and upper ends; vref enters at the first's upper
# end and vref_cmp leaves at the last's lower end
proc segment_x {k} {return [expr {550.0 + 1.18 * ($k - 2)}]}
set segment_top 295.2
set segment_bottom 254.8
foreach k {0 1 2 3} {
    set y [expr {$k % 2 == 0 ? $segment_bottom : $segment_top}]
    rect metal1 [expr {[segment_x $k] - 0.48}] [expr {$y - 0.08}] [expr {[segment_x [expr {$k + 1}]] + 0.48}] [expr {$y + 0.08}]
}
set x [segment_x 0]
vwire metal1 $x $segment_top [expr {$segment_top + 1.6}] 0.26
up $x [expr {$segment_top + 1.4}] 1 3
vwire metal3 $x [expr {$segment_top + 1.4}] $vref_y 0.4
via via3 $x $vref_y 0.1
set x [segment_x 4]
set y [expr {$segment_bottom - 1.3}]
vwire metal1 $x $y $segment_bottom 0.26
up $x $y 1 3
set vref_cmp_x 510.5
vwire metal6 $vref_cmp_x 212.0 285.0 2.0
hwire metal3 $y $vref_cmp_x $x 0.4
up $vref_cmp_x $y 3 6

# vref_cmp down to the comparator's inn
lassign [at cmp -32.14 -5.4] x y
set inn_x 474.0
up $vref_cmp_x 212.0 3 6
path metal3 0.4 $vref_cmp_x 212.0 $inn_x 212.0 $inn_x $y
via via2 $inn_x $y 0.1
hwire metal2 $y $inn_x $x 0.4

# SUPPLY PINS
pin vss metal4 150.0 533.0 160.0 535.0
pin vdda metal5 170.0 533.0 180.0 535.0

finish
select top cell
lef write ../petal_channel.lef -hide
quit -noprompt
