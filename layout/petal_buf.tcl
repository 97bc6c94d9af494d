source [file join [file dirname [info script]] procs.tcl]

begin petal_buf

set pair_length 0.55    ;# xm1 and xm2, and their dummies

# A device is placed with its channel centred on (x, y) and its gate contacts along side top or
# bottom, joined in Metal1 (gates bar) or each gate on a contact of its own (gates apart). Its
# geometry is kept for the wiring.
proc device {name type x y w l nf side {gates bar}} {
    global geometry
    if {$side eq "top"} {
        set contacts {topc 1 botc 0}
        set origin [expr {$y + 0.095}]
    } else {
        set contacts {topc 0 botc 1}
        set origin [expr {$y - 0.095}]
    }
    # Separate gate contacts cover half the gate length, which leaves 0.5 um of Metal1 space to
    # a strip running past them when l is 2 um.
    if {$gates eq "bar"} {
        set joining {conn_gates 1}
    } else {
        set joining {conn_gates 0 polycov 50}
    }
    place $name $type $x $origin w $w l $l nf $nf m 1 guard 0 {*}$joining \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    set geometry($name) [list $x $y $w $l $nf $side]
}

# x of source or drain strip i, counted from the left
proc strip {name i} {
    lassign $::geometry($name) x y w l nf
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# y of the gate contact row
proc gate_y {name} {
    lassign $::geometry($name) x y w l nf side
    if {$side eq "top"} {return [expr {$y + $w / 2.0 + 0.22}]}
    return [expr {$y - $w / 2.0 - 0.22}]
}

# strips extended on Metal1 out of the channel to a line at y, with a via there
proc strips_to {name strips y} {
    lassign $::geometry($name) x yc w
    set side [expr {$y > $yc ? 1 : -1}]
    set edge [expr {$yc + $side * ($w / 2.0 - 0.17)}]
    foreach i $strips {
        set sx [strip $name $i]
        rect metal1 [expr {$sx - 0.13}] [expr {min($y, $edge)}] [expr {$sx + 0.13}] [expr {max($y, $edge)}]
        via via1 $sx $y 0.05
    }
}

# strips onto a Metal2 strap that crosses the channel at y
proc strips_at {name strips y} {
    foreach i $strips {via via1 [strip $name $i] $y}
}

# a via at the middle of every gate, for a Metal2 line along the contact row
proc gate_vias {name} {
    lassign $::geometry($name) x y w l nf
    for {set k 0} {$k < $nf} {incr k} {
        via via1 [expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}] [gate_y $name] 0.05
    }
}

# a single gate's contact up or down on Metal1 to a line at y
proc gate_stub {name y} {
    lassign $::geometry($name) x
    set gy [gate_y $name]
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $gy - 0.08)}] [expr {$x + 0.13}] [expr {max($y, $gy + 0.08)}]
    via via1 $x $y 0.05
}

# Rows of one device stacked upwards from centre y, named NAME_0 from the bottom. Each gate has
# a contact of its own, so every strip runs on Metal1 through all rows between the contacts.
# The gates of a row join on a Metal2 line that the caller draws.
proc device_rows {name type x y w l nf side rows pitch} {
    for {set row 0} {$row < $rows} {incr row} {
        device ${name}_$row $type $x [expr {$y + $row * $pitch}] $w $l $nf $side apart
        gate_vias ${name}_$row
    }
    set y1 [expr {$y + $w / 2.0 - 0.17}]
    set y2 [expr {$y + ($rows - 1) * $pitch - $w / 2.0 + 0.17}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [strip ${name}_0 $i]
        rect metal1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
    }
}

# ROWS
# NMOS from the bottom: tail, input pair, mirror, mirror cascodes; then the PMOS well with the
# folding cascodes under the folding sources. Neighbouring active areas keep 1.4 um apart, so
# that their thick-oxide layers keep the 0.86 um spacing.
set tail_y 0.0           ;# middle row of the tail
set tail_pitch 5.4
set tail_strap_y 8.8
set pair_y 11.475
set mirror_y 20.8
set upper_y 30.3
set nwell_bottom 35.6
set cascode_y 46.0
set trim_a_y [expr {$cascode_y + 8.3}]
set trim_b_y [expr {$trim_a_y + 1.0}]
set source_y [expr {$trim_b_y + 3.8}]    ;# bottom row of the folding sources
set source_pitch 7.4
set source_rows 5

set nmos_a 10.5         ;# centres of the mirror's halves
set nmos_b 3.5
set pmos_a 18.4         ;# centres of the folding halves
set pmos_b 6.8
set pair_pitch [expr {$pair_length + 2.1}]
set left_x -27.0
set right_x 27.0
set vbn_x -11.0         ;# Metal1 joining the tail's gate lines
set vbp_x -24.0         ;# Metal1 joining the folding sources' gate lines

# verticals on Metal3
set trim_a_x -1.0
set trim_b_x 1.0
set fold_x -2.2
set out_x 2.2

# TAIL
# Three rows of eight 4 um fingers, the finger of the bias's NMOS unit, so that the tail keeps
# the unit's narrow-width effect and its ratio. Odd strips are the tail node, even strips vss.
device_rows tail sg13_hv_nmos 0 [expr {$tail_y - $tail_pitch}] 4 2 8 bottom 3 $tail_pitch
foreach row {0 1 2} {
    set y [gate_y tail_$row]
    hwire metal2 $y $vbn_x [expr {[strip tail_$row 8] - 1.19}] 0.3
    via via1 $vbn_x $y 0.05
}
vwire metal1 $vbn_x [gate_y tail_0] [gate_y tail_2] 0.3
hwire metal2 [gate_y tail_0] $left_x $vbn_x 0.3
strips_to tail_2 {1 3 5 7} $tail_strap_y

# INPUT PAIR
# ABBA in one row, A is xm1 (gate inp, drain trim_a), B is xm2 (gate out, drain trim_b), each
# half one finger of 3.75 um, the row mirrored about its centre. Dummies close the row.
foreach {name slot} {dummy_l -2.5 pair_a1 -1.5 pair_b1 -0.5 pair_b2 0.5 pair_a2 1.5 dummy_r 2.5} {
    device $name sg13_hv_nmos [expr {$slot * $pair_pitch}] $pair_y 3.75 $pair_length 1 top
}
strips_to pair_a1 1 $tail_strap_y
strips_to pair_b1 0 $tail_strap_y
strips_to pair_b2 1 $tail_strap_y
strips_to pair_a2 0 $tail_strap_y
set strap_x1 [expr {min([strip pair_a1 1], [strip tail_2 1]) - 0.15}]
set strap_x2 [expr {max([strip pair_a2 0], [strip tail_2 7]) + 0.15}]
rect metal2 $strap_x1 [expr {$tail_strap_y - 0.15}] $strap_x2 [expr {$tail_strap_y + 0.15}]

# drains onto two straps of one length
set pair_trim_a_y [expr {$pair_y - 0.5}]
set pair_trim_b_y [expr {$pair_y + 0.5}]
strips_at pair_a1 0 $pair_trim_a_y
strips_at pair_a2 1 $pair_trim_a_y
strips_at pair_b1 1 $pair_trim_b_y
strips_at pair_b2 0 $pair_trim_b_y
foreach y [list $pair_trim_a_y $pair_trim_b_y] {
    hwire metal2 $y [strip pair_a1 0] [strip pair_a2 1] 0.3
}

# gates: inp below, out above
set inp_y [expr {$pair_y + 2.8}]
set out_y [expr {$pair_y + 3.4}]
gate_stub pair_a1 $inp_y
gate_stub pair_a2 $inp_y
gate_stub pair_b1 $out_y
gate_stub pair_b2 $out_y
hwire metal2 $inp_y $left_x [lindex $geometry(pair_a2) 0] 0.3
hwire metal2 $out_y [lindex $geometry(pair_b1) 0] $right_x 0.3

# MIRROR
# xm8 (A, diode side) and xm10 (B) in ABBA, each half two 10 um fingers, the middle strip the
# drain. Straight above, the cascodes xm9 (A) and xm11 (B) in the same order, each half two 5 um
# fingers, whose middle strip is the source. Each half's middle strips meet on Metal1.
foreach {suffix x} [list a1 -$nmos_a b1 -$nmos_b b2 $nmos_b a2 $nmos_a] {
    device mirror_$suffix sg13_hv_nmos $x $mirror_y 10 2 2 bottom
    device upper_$suffix sg13_hv_nmos $x $upper_y 5 1 2 top
    gate_vias mirror_$suffix
    gate_vias upper_$suffix
    rect metal1 [expr {$x - 0.13}] [expr {$mirror_y + 4.8}] [expr {$x + 0.13}] [expr {$upper_y - 2.3}]
}
set mirror_gate_y [gate_y mirror_a1]
set upper_gate_y [gate_y upper_a1]
hwire metal2 $mirror_gate_y [expr {-[strip mirror_a2 1] - 1.19}] [expr {[strip mirror_a2 1] + 1.19}] 0.3
hwire metal2 $upper_gate_y $left_x [expr {[strip upper_a2 1] + 0.69}] 0.3

# mir_a and mir_b join their halves on straps of one length
set mir_a_y [expr {$mirror_y - 2.5}]
set mir_b_y [expr {$mirror_y + 2.5}]
foreach suffix {a1 a2} {strips_at mirror_$suffix 1 $mir_a_y}
foreach suffix {b1 b2} {strips_at mirror_$suffix 1 $mir_b_y}
foreach y [list $mir_a_y $mir_b_y] {
    hwire metal2 $y [strip mirror_a1 1] [strip mirror_a2 1] 0.3
}

# cascode drains: fold_a below the middle, out above
set upper_fold_y [expr {$upper_y - 1.0}]
set upper_out_y [expr {$upper_y + 1.0}]
foreach suffix {a1 a2} {strips_at upper_$suffix {0 2} $upper_fold_y}
foreach suffix {b1 b2} {strips_at upper_$suffix {0 2} $upper_out_y}
foreach y [list $upper_fold_y $upper_out_y] {
    hwire metal2 $y [strip upper_a1 0] [strip upper_a2 2] 0.3
}

# FOLDING CASCODES
# xm6 (A) and xm7 (B) in ABBA, each half four 15 um fingers: inner strips on trim_a or trim_b,
# outer strips on fold_a or out.
foreach {suffix x} [list a1 -$pmos_a b1 -$pmos_b b2 $pmos_b a2 $pmos_a] {
    device cascode_$suffix sg13_hv_pmos $x $cascode_y 15 1 4 bottom
    gate_vias cascode_$suffix
}
hwire metal2 [gate_y cascode_a1] $left_x [expr {[strip cascode_a2 4] - 0.69}] 0.3
set cascode_fold_y [expr {$cascode_y - 2.0}]
set cascode_out_y [expr {$cascode_y + 2.0}]
foreach suffix {a1 a2} {strips_at cascode_$suffix {0 2 4} $cascode_fold_y}
foreach suffix {b1 b2} {strips_at cascode_$suffix {0 2 4} $cascode_out_y}
foreach y [list $cascode_fold_y $cascode_out_y] {
    hwire metal2 $y [strip cascode_a1 0] [strip cascode_a2 4] 0.3
}

# FOLDING SOURCES
# xm4 (A) and xm5 (B) in ABBA columns, each half five rows of four 6 um fingers, the finger of
# the bias's PMOS unit: outer strips vdda, inner strips the folding node. A well tap runs
# between the two B halves.
foreach {suffix x} [list a1 -$pmos_a b1 -$pmos_b b2 $pmos_b a2 $pmos_a] {
    device_rows source_$suffix sg13_hv_pmos $x $source_y 6 2 4 top $source_rows $source_pitch
}
for {set row 0} {$row < $source_rows} {incr row} {
    set y [gate_y source_a1_$row]
    hwire metal2 $y $vbp_x [expr {[strip source_a2_$row 4] - 1.19}] 0.3
    via via1 $vbp_x $y 0.05
}
set source_top [expr {$source_rows - 1}]
vwire metal1 $vbp_x [gate_y source_a1_0] [gate_y source_a1_$source_top] 0.3
hwire metal2 [gate_y source_a1_0] $left_x $vbp_x 0.3

# TRIM_A AND TRIM_B
# Two buses of one length between the rows. trim_a lies nearer the cascodes and trim_b nearer
# the sources, and each net has four source and four cascode strips, so both carry the same
# length of Metal1 and the same crossings.
foreach suffix {a1 a2} {
    strips_to source_${suffix}_0 {1 3} $trim_a_y
    strips_to cascode_$suffix {1 3} $trim_a_y
}
foreach suffix {b1 b2} {
    strips_to source_${suffix}_0 {1 3} $trim_b_y
    strips_to cascode_$suffix {1 3} $trim_b_y
}
set trim_x2 [expr {[strip source_a2_0 3] + 0.15}]
hwire metal2 $trim_a_y $left_x $trim_x2 0.3
hwire metal2 $trim_b_y $left_x $trim_x2 0.3

# VERTICALS
# The pair's straps step apart as far as the buses, so both lines are equally long.
foreach {x y1 y2} [list $trim_a_x $pair_trim_a_y $trim_a_y $trim_b_x $pair_trim_b_y $trim_b_y] {
    vwire metal3 $x $y1 $y2 0.3
    via via2 $x $y1 0.05
    via via2 $x $y2 0.05
}
vwire metal3 $fold_x $mirror_gate_y $cascode_fold_y 0.3
foreach y [list $mirror_gate_y $upper_fold_y $cascode_fold_y] {via via2 $fold_x $y 0.05}
vwire metal3 $out_x $out_y $cascode_out_y 0.3
foreach y [list $out_y $upper_out_y $cascode_out_y] {via via2 $out_x $y 0.05}

# SUBSTRATE RING AND VSS
# The ring keeps 1.5 um from the widest NMOS row, which is the pair's once its length grows.
set row_half [expr {max($nmos_a + 2.53, 2.5 * $pair_pitch + ($pair_length + 0.68) / 2.0)}]
set ring_x [expr {$row_half + 1.87}]
set ring_bottom [expr {$tail_y - $tail_pitch - 4.2}]
set ring_top [expr {$upper_y + 4.6}]
tap p [expr {-$ring_x - 0.3}] $ring_bottom [expr {-$ring_x + 0.3}] $ring_top
tap p [expr {$ring_x - 0.3}] $ring_bottom [expr {$ring_x + 0.3}] $ring_top
tap p [expr {-$ring_x - 0.3}] $ring_bottom [expr {$ring_x + 0.3}] [expr {$ring_bottom + 0.6}]
tap p [expr {-$ring_x - 0.3}] [expr {$ring_top - 0.6}] [expr {$ring_x + 0.3}] $ring_top

# outer strips of the tail and the mirror on straps across the ring
set vss_rows {}
foreach row {0 1 2} {
    set y [lindex $geometry(tail_$row) 1]
    hwire metal2 $y -$ring_x $ring_x 0.6
    strips_at tail_$row {0 2 4 6 8} $y
    lappend vss_rows $y
}
hwire metal2 $mirror_y -$ring_x $ring_x 0.6
foreach suffix {a1 b1 b2 a2} {strips_at mirror_$suffix {0 2} $mirror_y}
foreach y [list {*}$vss_rows $mirror_y] {
    via via1 -$ring_x $y
    via via1 $ring_x $y
}

# dummies whole on Metal1, out to the ring
foreach {name side} {dummy_l -1 dummy_r 1} {
    set x1 [expr {[strip $name 0] - 0.13}]
    set x2 [expr {[strip $name 1] + 0.13}]
    rect metal1 $x1 [expr {$pair_y - 1.805}] $x2 [expr {[gate_y $name] + 0.08}]
    if {$side < 0} {
        rect metal1 -$ring_x [expr {$pair_y - 0.5}] $x1 [expr {$pair_y + 0.5}]
    } else {
        rect metal1 $x2 [expr {$pair_y - 0.5}] $ring_x [expr {$pair_y + 0.5}]
    }
}

# WELL, TAPS AND VDDA
# Taps on both sides and between the B halves keep every PMOS within 20 um of a tie.
set well_x 26.1
set well_top [expr {$source_y + $source_top * $source_pitch + 5.8}]
set tap_bottom [expr {$nwell_bottom + 0.7}]
set tap_top [expr {$well_top - 0.7}]
rect nwell -$well_x $nwell_bottom $well_x $well_top
foreach x {-25.1 0.0 25.1} {
    tap n [expr {$x - 0.3}] $tap_bottom [expr {$x + 0.3}] $tap_top
}
tap n -25.4 $tap_bottom 25.4 [expr {$tap_bottom + 0.6}]
tap n -25.4 [expr {$tap_top - 0.6}] 25.4 $tap_top

for {set row 0} {$row < $source_rows} {incr row} {
    set y [expr {$source_y + $row * $source_pitch}]
    hwire metal2 $y -25.1 25.1 0.6
    foreach suffix {a1 b1 b2 a2} {strips_at source_${suffix}_$row {0 2 4} $y}
    foreach x {-25.1 0.0 25.1} {via via1 $x $y}
}

# PORTS
proc line_pin {name y x} {pin $name metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
line_pin inp $inp_y $left_x
line_pin out $out_y $right_x
line_pin trim_a $trim_a_y $left_x
line_pin trim_b $trim_b_y $left_x
line_pin vbn [gate_y tail_0] $left_x
line_pin vbnc $upper_gate_y $left_x
line_pin vbp [gate_y source_a1_0] $left_x
line_pin vbpc [gate_y cascode_a1] $left_x
pin vdda metal1 -25.45 [expr {$source_y - 0.3}] -24.75 [expr {$source_y + 0.3}]
pin vss metal1 [expr {-$ring_x - 0.35}] [expr {$tail_y - 0.3}] [expr {-$ring_x + 0.35}] [expr {$tail_y + 0.3}]

finish
quit -noprompt
