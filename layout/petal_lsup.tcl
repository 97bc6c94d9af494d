source [file join [file dirname [info script]] procs.tcl]

begin petal_lsup
set to_metal3 {via1 0.05 via2 0.1}   ;# a 0.4 um Metal2 pad meets the minimum area

# ROWS
# NMOS below with their gate contacts on top, PMOS above with theirs below, so every gate
# meets the channel between the rows. Each PMOS sits over its NMOS partner with their drain
# strips on one x, joined by a straight Metal2 line.
set top_n 1.5
set bottom_p 4.52

# name, generator, x, w, l, fingers
set nmos {
    mni sg13_hv_nmos 0.0 1.0 0.45 1
    mnl sg13_hv_nmos 3.0 1.5 0.45 4
    mnr sg13_hv_nmos 8.2 1.5 0.45 4
    mno sg13_hv_nmos 11.0 1.0 0.45 1
    mnb sg13_hv_nmos 13.0 1.0 0.45 1
}
set pmos {
    mpi sg13_hv_pmos -0.415 1.5 0.45 2
    mpl sg13_hv_pmos 4.52 0.3 1.0 1
    mpr sg13_hv_pmos 6.68 0.3 1.0 1
    mpo sg13_hv_pmos 11.0 2.0 0.45 1
    mpb sg13_hv_pmos 13.0 2.0 0.45 1
}
foreach {name device x w l nf} $nmos {mos $name $device $x [expr {$top_n - $w}] $w $l $nf}
foreach {name device x w l nf} $pmos {mos $name $device $x $bottom_p $w $l $nf bottom}

# WELLS AND TAPS
# vddl well of the input inverter and vdda well of the rest, 1.8 um apart
rect nwell -2.015 3.9 1.185 8.22
tap n -1.395 7.1 0.565 7.6
rect nwell 3.06 3.9 14.185 8.22
tap n 3.68 7.1 13.565 7.6
tap p -1.4 -1.0 13.6 -0.5

# SUPPLY STRIPS
foreach {name i} {mni 1 mnl 0 mnl 2 mnl 4 mnr 0 mnr 2 mnr 4 mno 1 mnb 0} {
    vwire metal1 [mos_strip $name $i] -0.5 0.6
}
foreach {name i} {mpi 0 mpi 2 mpl 1 mpr 0 mpo 1 mpb 0} {
    vwire metal1 [mos_strip $name $i] 4.7 7.2
}

# DRAINS
# The narrow loads' strips are too short for a via and are lifted above the row.
foreach {name i} {mnl 1 mnl 3 mnr 1 mnr 3} {via via1 [mos_strip $name $i] 0.4 0.05}
hwire metal2 0.4 [mos_strip mnl 1] [mos_strip mnl 3] 0.3
hwire metal2 0.4 [mos_strip mnr 1] [mos_strip mnr 3] 0.3
foreach {name i} {mpl 0 mpr 1} {
    set x [mos_strip $name $i]
    rect metal1 [expr {$x - 0.13}] 4.59 [expr {$x + 0.13}] 5.3
}
# NMOS strip, PMOS strip, y of the lower via, y of the upper via
foreach {lower upper y1 y2} {{mni 0} {mpi 1} 1.0 5.3 {mnl 3} {mpl 0} 0.4 5.1 {mnr 1} {mpr 1} 0.4 5.1
                            {mno 0} {mpo 0} 1.0 5.5 {mnb 1} {mpb 1} 1.0 5.5} {
    set x [mos_strip {*}$lower]
    if {abs($x - [mos_strip {*}$upper]) > 0.001} {error "drains of $lower and $upper are not on one line"}
    via via1 $x $y1 0.05
    via via1 $x $y2 0.05
    vwire metal2 $x $y1 $y2 0.3
}

# GATES
foreach name {mni mnl mnr mno mnb mpi mpl mpr mpo mpb} {mos_gates $name}
set gate_n [mos_gate mnl]
set gate_p [mos_gate mpl]

# IN
# input inverter's gates and the left pull-down's
vwire metal1 0.0 $gate_n $gate_p
hwire metal1 $gate_n 0.0 [expr {[mos_strip mnl 0] + 0.21}] 0.16

# CHANNEL TRACKS
# in_b, hi_b and hi cross the channel on Metal3. The output drivers' gates are joined by a
# Metal1 line, with a short spur to the track away from their drain line.
set track_in_b 2.4
set track_hi_b 3.0
set track_hi 3.6
vwire metal1 11.0 $gate_n $gate_p
vwire metal1 13.0 $gate_n $gate_p
hwire metal1 $track_hi_b 11.0 11.6 0.26
hwire metal1 $track_hi 12.4 13.0 0.26

# in_b: inverter drains to the right pull-down's gate
set x [expr {[mos_strip mnr 2] + 0.415}]
vwire metal1 $x $gate_n $track_in_b
stack $x $track_in_b $to_metal3
via via2 [mos_strip mni 0] $track_in_b 0.05
hwire metal3 $track_in_b [mos_strip mni 0] $x 0.3

# hi_b: left drains to the right load's gate and both drivers of out
vwire metal1 6.68 $track_hi_b $gate_p
stack 6.68 $track_hi_b $to_metal3
stack 11.6 $track_hi_b $to_metal3
via via2 [mos_strip mnl 3] $track_hi_b 0.05
hwire metal3 $track_hi_b [mos_strip mnl 3] 11.6 0.3

# hi: right drains to the left load's gate and both drivers of out_b
vwire metal1 4.52 $track_hi $gate_p
stack 4.52 $track_hi $to_metal3
stack 12.4 $track_hi $to_metal3
via via2 [mos_strip mnr 1] $track_hi 0.05
hwire metal3 $track_hi 4.52 12.4 0.3

# PORTS
pin in metal1 0.0 2.0 0.0 4.0
pin out metal2 [mos_strip mno 0] 1.5 [mos_strip mno 0] 4.5
pin out_b metal2 [mos_strip mnb 1] 1.5 [mos_strip mnb 1] 4.5
pin vdda metal1 4.0 7.35 13.0 7.35
pin vddl metal1 -1.2 7.35 0.4 7.35
pin vss metal1 -1.2 -0.75 13.4 -0.75

finish
quit -noprompt
