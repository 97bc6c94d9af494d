petal ripple: one read at a fixed trim code under 100 mV p-p square ripple on each supply, eight phases

.include channel_parts.inc

.param t_first=0.6u cpd=20f

* SUPPLIES WITH RIPPLE
* Each ripple source starts flat; the control block below sets its amplitude and phase per run.
vddadc vdda_dc 0 {vdd}
vripplea vdda vdda_dc pulse(0 0 0 1n 1n 49n 100n)
vddldc vddl_dc 0 {vddl}
vripplel vddl vddl_dc pulse(0 0 0 1n 1n 49n 100n)

.include read_cycle.inc
.include fixed_code.inc

* PHOTODIODE
* a mid-scale level, about 0.4 V on pd, lit between the first read and the measured one
vlight light 0 pwl(0 0 1.55u 0 1.551u 1 1.95u 1 1.951u 0)
bphoto pd 0 i={cpd*0.4/0.4u}*v(light)
cpd pd 0 {cpd}
* pd floats until the first read resets it
.ic v(pd)=2.5

* comparator output into the logic's input
ccmp cmp 0 10f

* The run ends just before the next read would close the sample switch again. Trapezoidal steps of
* up to 5 ns took 45% less time than gear at 1 ns for the same figure (1.721 mV at tt).
.options method=trap
.tran 5n 3.39u

.control
set wr_singlescale
set wr_vecnames
save v(out) v(sample) v(vddl)
run
wrdata ripple_none.txt v(out) v(sample) v(vddl)
destroy all

foreach phase 0 1 2 3 4 5 6 7
  let delay = $phase * 12.5e-9
  alter @vripplea[pulse] = [ -0.05 0.05 $&delay 1n 1n 49n 100n ]
  run
  wrdata ripple_vdda_{$phase}.txt v(out) v(sample) v(vddl)
  destroy all
end
alter @vripplea[pulse] = [ 0 0 0 1n 1n 49n 100n ]

foreach phase 0 1 2 3 4 5 6 7
  let delay = $phase * 12.5e-9
  alter @vripplel[pulse] = [ -0.05 0.05 $&delay 1n 1n 49n 100n ]
  run
  wrdata ripple_vddl_{$phase}.txt v(out) v(sample) v(vddl)
  destroy all
end
.endc
.end
