source [file join [file dirname [info script]] procs.tcl]

begin petal_pixel

# DEVICES
# Select and follower on one diffusion bottom, the reset beside them in its vdda well. The
# select's middle strip is col, its outer strips the follower's source.
mos select sg13_hv_nmos 0.0 0.0 4.0 0.5 2
mos follow sg13_hv_nmos 2.0 0.0 1.0 0.5 1
mos reset sg13_hv_pmos 4.45 0.655 0.5 0.45 1

# WELL AND TAPS
rect nwell 3.25 -0.22 6.67 2.02
tap n 5.45 0.4 6.05 1.4
tap p -2.0 0.0 -1.5 4.0

# SOURCE
rect metal1 [expr {[mos_strip select 2] - 0.13}] 0.07 [expr {[mos_strip follow 0] + 0.13}] 0.35
foreach i {0 2} {via via1 [mos_strip select $i] 3.5 0.05}
hwire metal2 3.5 [mos_strip select 0] [mos_strip select 2] 0.3

# COLUMN
via via1 [mos_strip select 1] 0.5 0.05
vwire metal2 [mos_strip select 1] -0.8 0.5 0.3

# ROW SELECT
mos_gates select

# VDDA
# follower drain and well tie on one Metal2 bar under the reset's contacts
via via1 [mos_strip follow 1] 0.3 0.05
via via1 5.75 0.6 0.05
hwire metal2 0.3 [mos_strip follow 1] 5.75 0.3
vwire metal2 5.75 0.3 0.6 0.3

# PD
# The follower's gate is lifted to a via, because its contact row leaves no room beside the strips.
set gy [mos_gate follow]
rect metal1 1.77 [expr {$gy - 0.08}] 2.23 1.75
via via1 2.0 1.55 0.05
via via1 [mos_strip reset 0] 0.9 0.05
vwire metal2 [mos_strip reset 0] 0.9 1.55 0.3
hwire metal2 1.55 2.0 [mos_strip reset 0] 0.3

# ROW RESET
set gy [mos_gate reset]
rect metal1 4.32 [expr {$gy - 0.08}] 4.58 2.4

# VRST
via via1 [mos_strip reset 1] 0.9 0.05
vwire metal2 [mos_strip reset 1] 0.9 2.4 0.3

# PORTS
pin pd metal2 2.0 1.55 3.0 1.55
pin col metal2 [mos_strip select 1] -0.8
pin row_sel metal1 [mos_strip select 1] [mos_gate select]
pin row_rst_n metal1 4.45 2.3
pin vrst metal2 [mos_strip reset 1] 2.3
pin vdda metal2 3.0 0.3
pin vss metal1 -1.75 2.0

finish
quit -noprompt
