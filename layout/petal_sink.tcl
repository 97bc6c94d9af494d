source [file join [file dirname [info script]] procs.tcl]

begin petal_sink

# DEVICES
# Source and cascode side by side on one diffusion height. The source's outer strips and the
# cascode's even strips are mid, so the two devices meet on a mid strip.
mos source sg13_hv_nmos 0.0 0.0 4.0 2.0 2
mos cascode sg13_hv_nmos 5.84 0.0 4.0 1.0 4

# SUBSTRATE TIE
tap p -2.6 -1.2 8.8 -0.7

# VSS
vwire metal1 [mos_strip source 1] -0.9 0.07

# MID
rect metal1 [expr {[mos_strip source 2] - 0.13}] 0.07 [expr {[mos_strip cascode 0] + 0.13}] 0.4
foreach {name i} {source 0 source 2 cascode 0 cascode 2 cascode 4} {
    via via1 [mos_strip $name $i] 1.0 0.05
}
hwire metal2 1.0 [mos_strip source 0] [mos_strip cascode 4] 0.3

# COL
foreach i {1 3} {via via1 [mos_strip cascode $i] 3.0 0.05}
hwire metal2 3.0 [mos_strip cascode 1] 9.6 0.3

# GATES
mos_gates source
mos_gates cascode

# PORTS
pin col metal2 9.2 3.0 9.6 3.0
pin vbn metal1 0.0 [mos_gate source]
pin vbnc metal1 [mos_strip cascode 2] [mos_gate cascode]
pin vss metal1 -2.0 -0.95 8.0 -0.95

finish
quit -noprompt
