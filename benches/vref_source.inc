* VREF, SHARED
* Its source may be anything from 0 to 1 kohm. The default is the end at which the channel read
* the most over the eight seeds (make reference-range).
.param r_vref=1000
vrefsrc vref_drv 0 1.5
rref vref_drv vref {r_vref}
