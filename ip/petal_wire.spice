.subckt petal_wire a b c=1f
xc a b cparasitic c={c}
.ends petal_wire
