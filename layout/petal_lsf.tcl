source [file join [file dirname [info script]] procs.tcl]

begin petal_lsf

# DEVICES
# Source and cascode side by side in the vdda well, the follower in its own well at the right.
# Source: even strips vdda, odd strips mid. Cascode: even strips mid, odd strips out.
# Follower: even strips out, odd strips vss.
mos source sg13_hv_pmos 0.0 0.0 6.0 2.0 16
mos cascode sg13_hv_pmos 30.78 0.0 6.0 1.0 16
mos follow sg13_hv_pmos 47.0 0.0 5.0 0.5 4

# WELLS AND TAPS
# The wells keep 1.8 um apart, as they sit at different potentials.
rect nwell -19.81 -0.62 42.59 8.12
tap n -19.19 6.9 41.97 7.5
rect nwell 44.39 -0.62 50.62 5.62
tap n 49.4 0.0 50.0 5.0
# A thick-oxide substrate tie keeps 0.62 um from any well.
tap p -19.8 -1.9 50.6 -1.4

# VDDA
for {set i 0} {$i <= 16} {incr i 2} {via via1 [mos_strip source $i] 5.0 0.05}
hwire metal2 5.0 [mos_strip source 0] [mos_strip source 16] 0.3
foreach i {0 8 16} {
    set x [mos_strip source $i]
    vwire metal2 $x 5.0 7.2 0.3
    via via1 $x 7.2 0.05
}

# MID
for {set i 1} {$i <= 15} {incr i 2} {via via1 [mos_strip source $i] 3.0 0.05}
for {set i 0} {$i <= 16} {incr i 2} {via via1 [mos_strip cascode $i] 3.0 0.05}
hwire metal2 3.0 [mos_strip source 1] [mos_strip cascode 16] 0.3

# OUT
# cascode drains, follower sources and the follower's well
for {set i 1} {$i <= 15} {incr i 2} {via via1 [mos_strip cascode $i] 1.0 0.05}
foreach i {0 2 4} {via via1 [mos_strip follow $i] 1.0 0.05}
via via1 49.7 1.0 0.05
hwire metal2 1.0 [mos_strip cascode 1] 49.7 0.3

# VSS
foreach i {1 3} {vwire metal1 [mos_strip follow $i] -1.5 0.07}

# GATES
mos_gates source
mos_gates cascode
mos_gates follow

# PORTS
pin in metal1 [mos_strip follow 2] [mos_gate follow]
pin out metal2 49.0 1.0 49.7 1.0
pin vbp metal1 [mos_strip source 8] [mos_gate source]
pin vbpc metal1 [mos_strip cascode 8] [mos_gate cascode]
pin vdda metal2 -10.0 5.0 10.0 5.0
pin vss metal1 -19.0 -1.65 50.0 -1.65

finish
quit -noprompt
