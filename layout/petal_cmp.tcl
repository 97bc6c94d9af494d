source [file join [file dirname [info script]] procs.tcl]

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
