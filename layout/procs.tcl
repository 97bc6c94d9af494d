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

# DEVICES BY THEIR DIFFUSION
# Generated MOS with the bottom of its diffusion at y and its gate contacts on side top or
# bottom, no vias and no guard ring. The generator puts the diffusion 0.095 um off the origin,
# away from the contacts, so the origin is worked out here.
proc mos {name device x y w l nf {side top}} {
    global devices
    if {$side eq "top"} {
        set contacts {topc 1 botc 0}
        set origin [expr {$y + $w / 2.0 + 0.095}]
    } else {
        set contacts {topc 0 botc 1}
        set origin [expr {$y + $w / 2.0 - 0.095}]
    }
    place $name $device $x $origin w $w l $l nf $nf m 1 guard 0 viasrc 0 viadrn 0 viagate 0 {*}$contacts
    set devices($name) [list $x $y $w $l $nf $side]
}

# x of source or drain strip i of a mos, counted from the left
proc mos_strip {name i} {
    lassign $::devices($name) x y w l nf
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# y of a mos's gate contact row
proc mos_gate {name} {
    lassign $::devices($name) x y w l nf side
    if {$side eq "top"} {return [expr {$y + $w + 0.22}]}
    return [expr {$y - 0.22}]
}

# Metal1 across every gate contact of a mos
proc mos_gates {name} {
    lassign $::devices($name) x y w l nf
    set reach [expr {$nf * ($l + 0.38) / 2.0 - 0.21}]
    set gy [mos_gate $name]
    rect metal1 [expr {$x - $reach}] [expr {$gy - 0.08}] [expr {$x + $reach}] [expr {$gy + 0.08}]
}

proc begin {name} {
    set ::block $name
    load $name
    box values 0 0 0 0
}

# Magic runs in build/layout/BLOCK, so the GDS lands in build/layout.
proc finish {} {
    global block
    select top cell
    gds write ../$block.gds
}
