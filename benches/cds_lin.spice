petal cds_lin: chain gain over twelve light levels at a fixed trim code

.include channel_parts.inc

.param t_first=0.6u levels=12
.param pd_step=0.11 cpd=20f t_light=400n

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

.include read_cycle.inc
.include fixed_code.inc

* PHOTODIODE
* The first read only resets pd the way every later read does, and is not measured. Light then
* falls between reads, as under a strobe, so pd holds still while it is read: none before the
* dark read, then one more step of pd_step before each read.
vlight light 0 pulse(0 1 {t_first+t_deselect} 1n 1n {t_light-1n} {read_period})
bphoto pd 0 i={cpd*pd_step/t_light}*floor((time-t_first)/read_period)*v(light)
cpd pd 0 {cpd}
* pd floats until the first read resets it
.ic v(pd)=2.5

* comparator output into the logic's input
ccmp cmp 0 10f

.tran 1n {t_first+(levels+1)*read_period}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(pd) v(clamp) v(sample) v(vddl)
run
wrdata cds_lin.txt v(out) v(pd) v(clamp) v(sample) v(vddl)
.endc
.end
