* BIAS STARTING POINT
* The bias's nodes near their design values, so the operating point is found at DC in the running
* state. The beta multiplier also has a state with no current, and from there only ngspice's
* transient fallback would find the right one.
.nodeset v(vbn)=0.85 v(vbnc)=1.17 v(vbdac)=0.78
.nodeset v(vbp)={vdd - 0.95} v(vbpc)={vdd - 1.3} v(vrst)={vdd - 0.375}
