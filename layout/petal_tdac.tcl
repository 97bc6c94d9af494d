source [file join [file dirname [info script]] procs.tcl]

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
quit -noprompt
