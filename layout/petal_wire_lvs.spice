* For LVS a wire-load estimate is no device: the drawn macro holds the wire that it stands for.
.subckt petal_wire a b c=1f
.ends petal_wire
