* Logic pins at a fixed trim code, no calibration: code 32, swap and comparator clock low, clamp
* and sample straight from the column timing.
rclamp rd_clamp clamp 1k
rsample rd_sample sample 1k
vswap swap 0 0
vcmpclk cmpclk 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
bt5 t5_drv 0 v=v(vddl)
rt5 t5_drv t5 1k
