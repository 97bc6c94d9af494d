source [file join [file dirname [info script]] procs.tcl]

begin petal_bias
set dac_units 6         ;# vbdac diode, in DAC units of 1 um by 4 um; a multiple of 6

# ROWS AND BANDS
# Every transistor row has a band of Metal2 gate tracks above it and a band of source and drain
# tracks below. Each terminal drops on Metal1 to its net's track. Nets listed together in one
# slot share a track height and must not overlap.
set pitch 0.6

proc row {name ceiling wmax gate_slots sd_slots} {
    global rows track pitch
    set y [expr {$ceiling - 0.3}]
    foreach nets $gate_slots {
        foreach net $nets {
            set track($name.g,$net) $y
        }
        set y [expr {$y - $pitch}]
    }
    set gate_y [expr {$y + $pitch - 0.75}]
    set top [expr {$gate_y - 0.22}]
    set y [expr {$top - $wmax + 0.07 - 0.6}]
    foreach nets $sd_slots {
        foreach net $nets {
            set track($name.s,$net) $y
        }
        set y [expr {$y - $pitch}]
    }
    set rows($name) [list $top [expr {$top - $wmax - 0.62}]]
    return [expr {$y + $pitch - 0.3}]
}

proc row_top {name} {return [lindex $::rows($name) 0]}

# Devices are top-aligned in their row, gate contacts above. Returns the right edge.
proc device {name type x w l nf} {
    global row geometry
    set top [row_top $row]
    place $name $type 0 0 w $w l $l nf $nf m 1 guard 0 conn_gates 0 \
        viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set margin [expr {$type eq "sg13_hv_pmos" ? 0.62 : 0.37}]
    move to [fmt $x] [fmt [expr {$top + $margin - ($y2 - $y1)}]]
    select clear
    set width [expr {$x2 - $x1}]
    set geometry($name) [list [expr {$x + $width / 2.0}] $top $w $l $nf $row]
    return [expr {$x + $width}]
}

# Metal1 from y to the net's track in band, and a via there
proc drop {band net x y} {
    global track span
    if {![info exists track($band,$net)]} {error "no track for $net in $band"}
    set ty $track($band,$net)
    rect metal1 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via via1 $x $ty 0.045
    lappend span($band,$net) $x
}

# one net for each source or drain strip, left to right
proc strips {name nets} {
    global geometry
    lassign $geometry($name) cx top w l nf row
    if {[llength $nets] != $nf + 1} {error "$name has [expr {$nf + 1}] strips"}
    set bottom [expr {$top - $w + 0.17}]
    set i 0
    foreach net $nets {
        drop $row.s $net [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}] $bottom
        incr i
    }
}

# all gates on one bar, up to the net's track from the centre
proc gate {name net} {
    global geometry
    lassign $geometry($name) cx top w l nf row
    set gy [expr {$top + 0.22}]
    set reach [expr {$nf * ($l + 0.38) / 2.0 - 0.21}]
    rect metal1 [expr {$cx - $reach}] [expr {$gy - 0.08}] [expr {$cx + $reach}] [expr {$gy + 0.08}]
    drop $row.g $net $cx [expr {$gy - 0.08}]
}

# one gate net for each finger
proc fingers {name nets} {
    global geometry
    lassign $geometry($name) cx top w l nf row
    set gy [expr {$top + 0.22}]
    set k 0
    foreach net $nets {
        drop $row.g $net [expr {$cx + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}] [expr {$gy - 0.08}]
        incr k
    }
}

# RISERS
# Nets that leave a band climb Metal3 risers in a channel at the left edge. The capacitor
# nets have a second channel right of the resistors.
set left_nets {vss vdda vbn vbnc vbp vbpc vbdac vrst vref src xref og ob st nd nr}
set k 0
foreach net $left_nets {
    set riser($net) [expr {1.0 + 0.8 * $k}]
    incr k
}
set x0 16.0

# RESISTORS
# All 201 segments in one row, 1 um by 100 um at a 1.18 um pitch. xrd, xrv and xrb are split
# about the row's centre so their centroids meet; the halves of xrz guard the row's ends.
set segments 201
set seg_pitch 1.18
set seg_x0 16.5
set head 50.2
proc seg_x {k} {return [expr {$::seg_x0 + $k * $::seg_pitch}]}

place resistors rsil [seg_x 100] 0 w 1.0 l 100 nx $segments snake 0 guard 0 bar 0 vias 0 m 1

# name, first segment, count, end where the chain enters
set groups {
    xrz_a 0 15 bottom  xrd_a 15 70 bottom  xrv_a 85 7 bottom  xrb 92 17 bottom
    xrv_b 109 7 top    xrd_b 116 70 bottom xrz_b 186 15 top
}
foreach {name first count entry} $groups {
    set end [expr {$entry eq "bottom" ? "top" : "bottom"}]
    for {set k $first} {$k < $first + $count - 1} {incr k} {
        set y [expr {$end eq "top" ? $head : -$head}]
        rect metal1 [expr {[seg_x $k] - 0.48}] [expr {$y - 0.08}] [expr {[seg_x [expr {$k + 1}]] + 0.48}] [expr {$y + 0.08}]
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
}

# Halves join over the row: xrv and xrz above, nested, xrd below.
proc jump {k1 k2 y} {
    set side [expr {$y > 0 ? 1 : -1}]
    foreach k [list $k1 $k2] {
        rect metal1 [expr {[seg_x $k] - 0.13}] [expr {min($side * $::head, $y)}] [expr {[seg_x $k] + 0.13}] [expr {max($side * $::head, $y)}]
        via via1 [seg_x $k] $y 0.045
    }
    hwire metal2 $y [seg_x $k1] [seg_x $k2] 0.3
}
set top_y [expr {$head + 0.7}]
jump 91 109 $top_y
jump 14 186 [expr {$top_y + $pitch}]
jump 84 116 [expr {-$head - 0.7}]

# vss rail with a substrate tie above the row; xrb ends on it
set rail_y [expr {$top_y + 2 * $pitch + 0.4}]
tap p $x0 [expr {$rail_y - 0.25}] [expr {[seg_x 200] + 0.5}] [expr {$rail_y + 0.25}] 0.0
rect metal1 [expr {[seg_x 108] - 0.13}] $head [expr {[seg_x 108] + 0.13}] $rail_y
rect metal1 [expr {$riser(vss) - 0.2}] [expr {$rail_y - 0.25}] $x0 [expr {$rail_y + 0.25}]
stack $riser(vss) $rail_y {via1 0.045 via2 0.1}
set riser_top(vss) $rail_y

# terminals down to the band under the row
set ceiling [expr {-$head - 1.0}]
set y [expr {$ceiling - 0.3}]
foreach net {xref cz vdda vrst src vss} {
    set track(res.s,$net) $y
    set y [expr {$y - $pitch}]
}
set ceiling [expr {$y + $pitch - 0.3}]
foreach {k net} {0 cz 15 xref 85 vdda 92 src 115 vrst 185 vss 200 xref} {
    drop res.s $net [seg_x $k] -$head
}

set right_x [expr {[seg_x 200] + 2.0}]
foreach net {cz og vrst vdda} {
    set right($net) $right_x
    set right_x [expr {$right_x + 0.8}]
}

# PMOS ROW
# One well for the whole row, tied along its top.
set ntap_y [expr {$ceiling - 1.0}]
set ceiling [row pmos [expr {$ntap_y - 0.8}] 6.0 {vss vbp vbpc ob og} \
    {vdda {p1 p2 p5} px py vbn vbp vbnc vbpc st ob og xref vbdac}]
set row pmos

set x [expr {$x0 + 0.5}]
set x [device xms1 sg13_hv_pmos $x 1.0 40.0 1]
strips xms1 {vdda st}
gate xms1 vss

# beta multiplier and cascode gate PMOS, each beside its cascode
foreach {name cascode drain node} {xm8 "" vbpc ""  xm3 xm3c vbn p1  xm4 xm4c vbp p2  xm5 xm5c vbnc p5} {
    if {$cascode eq ""} {
        set x [device $name sg13_hv_pmos [expr {$x + 0.2}] 4.0 2.0 1]
        strips $name {vdda vbpc}
        gate $name vbpc
        continue
    }
    set x [device $name sg13_hv_pmos [expr {$x + 0.2}] 6.0 2.0 4]
    strips $name [list vdda $node vdda $node vdda]
    gate $name vbp
    set x [device $cascode sg13_hv_pmos [expr {$x + 0.2}] 6.0 1.0 4]
    strips $cascode [list $node $drain $node $drain $node]
    gate $cascode vbpc
}

# OTA load
set x [device xo3 sg13_hv_pmos [expr {$x + 0.2}] 6.0 2.0 1]
strips xo3 {vdda ob}
gate xo3 ob
set x [device xo4 sg13_hv_pmos [expr {$x + 0.2}] 6.0 2.0 1]
strips xo4 {og vdda}
gate xo4 ob

# REFERENCE MIRROR
# xmx in four pairs sharing their drains, xmy alone in the middle; the cascodes repeat the
# pattern beside it.
set x [expr {$x + 1.0}]
foreach part {x1 x2 y x3 x4} {
    if {$part eq "y"} {
        set x [device xmy sg13_hv_pmos [expr {$x + 0.2}] 6.0 4.0 1]
        strips xmy {vdda py}
        gate xmy og
    } else {
        set x [device xm$part sg13_hv_pmos [expr {$x + 0.2}] 6.0 4.0 2]
        strips xm$part {vdda px vdda}
        gate xm$part og
    }
}
set x [expr {$x + 1.0}]
foreach part {x1 x2 y x3 x4} {
    if {$part eq "y"} {
        set x [device xmyc sg13_hv_pmos [expr {$x + 0.2}] 6.0 1.0 1]
        strips xmyc {py vbdac}
        gate xmyc vbpc
    } else {
        set x [device xm${part}c sg13_hv_pmos [expr {$x + 0.2}] 6.0 1.0 2]
        strips xm${part}c {px xref px}
        gate xm${part}c vbpc
    }
}
set pmos_end [expr {$x + 0.5}]

# well and its tie
set pmos_bottom [lindex $rows(pmos) 1]
rect nwell [expr {$x0 - 0.5}] [expr {$pmos_bottom - 0.4}] [expr {$pmos_end + 1.0}] [expr {$ntap_y + 1.3}]
tap n [expr {$x0 + 0.5}] [expr {$ntap_y - 0.3}] $pmos_end [expr {$ntap_y + 0.3}] 0.0
rect metal1 [expr {$riser(vdda) - 0.2}] [expr {$ntap_y - 0.3}] [expr {$x0 + 0.5}] [expr {$ntap_y + 0.3}]
stack $riser(vdda) $ntap_y {via1 0.045 via2 0.1}
set riser_top(vdda) $ntap_y

# Substrate ties under each band, to the vss riser on Metal1.
proc substrate_tie {y x2} {
    global x0 riser
    tap p [expr {$x0 - 0.5}] [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] 0.0
    rect metal1 [expr {$riser(vss) - 0.2}] [expr {$y - 0.25}] $x0 [expr {$y + 0.25}]
    stack $riser(vss) $y {via1 0.045 via2 0.1}
}
substrate_tie [expr {$ceiling - 0.6}] $pmos_end
set ceiling [expr {$ceiling - 1.2}]

# NMOS ROW
set ceiling [row nmos $ceiling 6.0 {vbn vbnc st xref vref} \
    {vss {n1 n7 sd ot} n2 vbn vbp vbpc vbnc src st ob og nd nr vbdac vrst}]
set row nmos

set x $x0
# start-up
set x [device xms3 sg13_hv_nmos $x 2.0 1.0 1]
strips xms3 {vbp vss}
gate xms3 st
set x [device xms4 sg13_hv_nmos [expr {$x + 1.0}] 2.0 1.0 1]
strips xms4 {vss vbpc}
gate xms4 st
set x [device xms2 sg13_hv_nmos [expr {$x + 1.0}] 4.0 1.0 1]
strips xms2 {st sd}
gate xms2 vbn
set x [device xms2c sg13_hv_nmos [expr {$x + 1.0}] 4.0 1.0 1]
strips xms2c {sd vss}
gate xms2c vbnc

# cascode gate NMOS
set x [device xm6 sg13_hv_nmos [expr {$x + 1.0}] 1.3 2.0 1]
strips xm6 {vss vbnc}
gate xm6 vbnc
set x [device xm7 sg13_hv_nmos [expr {$x + 1.0}] 4.0 2.0 2]
strips xm7 {vss n7 vss}
gate xm7 vbn
set x [device xm7c sg13_hv_nmos [expr {$x + 1.0}] 4.0 1.0 2]
strips xm7c {n7 vbpc n7}
gate xm7c vbnc

# BETA MULTIPLIER
# xm2 in two halves of five fingers about xm1
set x [device xm2a sg13_hv_nmos [expr {$x + 1.0}] 4.0 2.0 5]
strips xm2a {src n2 src n2 src n2}
gate xm2a vbn
set x [device xm1 sg13_hv_nmos [expr {$x + 1.0}] 4.0 2.0 2]
strips xm1 {vss n1 vss}
gate xm1 vbn
set x [device xm2b sg13_hv_nmos [expr {$x + 1.0}] 4.0 2.0 5]
strips xm2b {n2 src n2 src n2 src}
gate xm2b vbn
set x [device xm1c sg13_hv_nmos [expr {$x + 1.0}] 4.0 1.0 2]
strips xm1c {n1 vbn n1}
gate xm1c vbnc
set x [device xm2c sg13_hv_nmos [expr {$x + 1.0}] 4.0 1.0 10]
strips xm2c {n2 vbp n2 vbp n2 vbp n2 vbp n2 vbp n2}
gate xm2c vbnc

# OTA
# The pair in one diffusion as A B B A about the shared tail.
set x [device xo5 sg13_hv_nmos [expr {$x + 1.0}] 4.0 2.0 2]
strips xo5 {vss ot vss}
gate xo5 vbn
set x [device xo12 sg13_hv_nmos [expr {$x + 1.0}] 2.0 2.0 4]
strips xo12 {ob ot og ot ob}
fingers xo12 {xref vref vref xref}

# DAC DIODE AND RESET CASCODES
set x [device xmdc sg13_hv_nmos [expr {$x + 1.0}] 2.0 1.0 [expr {$dac_units / 2}]]
set nets {}
for {set i 0} {$i <= $dac_units / 2} {incr i} {lappend nets [expr {$i % 2 ? "vbdac" : "nd"}]}
strips xmdc $nets
gate xmdc vbnc
set x [device xmrc sg13_hv_nmos [expr {$x + 1.0}] 6.0 1.0 20]
set nets {}
for {set i 0} {$i <= 20} {incr i} {lappend nets [expr {$i % 2 ? "vrst" : "nr"}]}
strips xmrc $nets
gate xmrc vbnc
set nmos_end [expr {$x + 0.5}]

substrate_tie [expr {$ceiling - 0.6}] $nmos_end
set ceiling [expr {$ceiling - 1.2}]

# DAC UNIT ROWS
# xmr and xmd share three rows of 1 um fingers on vbdac. Fingers pair up about a drain strip;
# the xmd pairs sit in the middle of each row, so both centroids fall on the array's centre.
if {$dac_units % 6 != 0} {error "dac_units must be a multiple of 6"}
set pairs [expr {20 + $dac_units / 6}]
set first_nd [expr {($pairs - $dac_units / 6) / 2}]
set array_end $x0
foreach r {1 2 3} {
    set ceiling [row units$r $ceiling 1.0 {vbdac} {vss nr nd}]
    set row units$r
    set x [device units$r sg13_hv_nmos $x0 1.0 4.0 [expr {2 * $pairs}]]
    set nets {}
    for {set p 0} {$p < $pairs} {incr p} {
        lappend nets vss [expr {$p >= $first_nd && $p < $first_nd + $dac_units / 6 ? "nd" : "nr"}]
    }
    lappend nets vss
    strips units$r $nets
    gate units$r vbdac
    set array_end [expr {max($array_end, $x + 0.5)}]
    substrate_tie [expr {$ceiling - 0.6}] $array_end
    set ceiling [expr {$ceiling - 1.2}]
}
set bottom_y $ceiling

# CAPACITORS
# Right of the resistors: Cc above the two vrst units. Bottom plates take Metal4 straps through
# Via4 under the plate; top plates leave on TopMetal1 to a TopVia1 over the riser.
set cap_x [expr {$right_x + 2.0}]
set cap_top $head
foreach {name size top_net bottom_net} {xcc 37.0 og cz  xcr1 25.82 vrst vdda  xcr2 25.82 vrst vdda} {
    set half [expr {$size / 2.0 + 0.6}]
    set cx [expr {$cap_x + $half}]
    set cy [expr {$cap_top - $half}]
    set cap_top [expr {$cap_top - 2 * $half - 2.0}]
    place $name cap_cmim $cx $cy w $size l $size nx 1 ny 1

    # bottom plate
    set y [expr {$cy - $half + 2.0}]
    set xr $right($bottom_net)
    hwire metal4 $y [expr {$xr - 0.2}] [expr {$cap_x + 3.0}] 0.6
    via via3 $xr $y 0.1
    rect via4 [expr {$cap_x + 1.0}] [expr {$y - 0.3}] [expr {$cap_x + 3.0}] [expr {$y + 0.3}]
    lappend riser_points($bottom_net) $y

    # top plate
    set y [expr {$cy + $half - 4.0}]
    set xr $right($top_net)
    rect metal6 [expr {$xr - 0.82}] [expr {$y - 0.82}] [expr {$cx - $half + 3.0}] [expr {$y + 0.82}]
    stack $xr $y {via3 0.1 via4 0.1}
    via via5 $xr $y 0.2 0.62
    lappend riser_points($top_net) $y
}

# TRACKS
# Each track runs from its leftmost to its rightmost drop, and on to the net's risers.
foreach key [array names track] {
    lassign [split $key ,] band net
    if {![info exists span($band,$net)]} continue
    set xs $span($band,$net)
    set y $track($band,$net)
    foreach side {riser right} {
        if {[info exists ${side}($net)]} {
            set xr [set ${side}($net)]
            lappend xs $xr
            via via2 $xr $y 0.1
        }
    }
    lappend riser_points($net) $y
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    hwire metal2 $y $x1 $x2 0.3
    lappend extent($band,$y) [list $net $x1 $x2]
}

# nets that share a slot must not meet
foreach key [array names extent] {
    set pieces [lsort -real -index 1 $extent($key)]
    for {set i 1} {$i < [llength $pieces]} {incr i} {
        lassign [lindex $pieces [expr {$i - 1}]] net1 a1 b1
        lassign [lindex $pieces $i] net2 a2 b2
        if {$a2 < $b1 + 1.0} {error "$net1 and $net2 overlap in $key"}
    }
}

foreach net [array names riser_points] {
    set ys $riser_points($net)
    if {[info exists right($net)]} {
        vwire metal3 $right($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    }
    if {[info exists riser($net)]} {
        if {[info exists riser_top($net)]} {lappend ys $riser_top($net)}
        vwire metal3 $riser($net) $bottom_y [tcl::mathfunc::max {*}$ys] 0.3
    }
}

# PORTS
foreach net {vref vbn vbnc vbp vbpc vbdac vrst vdda vss} {
    set xr $riser($net)
    pin $net metal3 [expr {$xr - 0.15}] [expr {$bottom_y - 0.15}] [expr {$xr + 0.15}] [expr {$bottom_y + 0.85}]
}

finish
quit -noprompt
