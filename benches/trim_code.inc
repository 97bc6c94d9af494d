* TRIM CODE
* Each bit and its complement at vdda levels through 2 kohm, set by the parameter code. A deck
* can step it with alterparam and reset.
.param code=32
.param bit0={floor(code) - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}
.param bit5={floor(code / 32) - 2 * floor(code / 64)}
vb0 b0_drv 0 {vdd * bit0}
vb0b b0b_drv 0 {vdd * (1 - bit0)}
vb1 b1_drv 0 {vdd * bit1}
vb1b b1b_drv 0 {vdd * (1 - bit1)}
vb2 b2_drv 0 {vdd * bit2}
vb2b b2b_drv 0 {vdd * (1 - bit2)}
vb3 b3_drv 0 {vdd * bit3}
vb3b b3b_drv 0 {vdd * (1 - bit3)}
vb4 b4_drv 0 {vdd * bit4}
vb4b b4b_drv 0 {vdd * (1 - bit4)}
vb5 b5_drv 0 {vdd * bit5}
vb5b b5b_drv 0 {vdd * (1 - bit5)}
rb0 b0_drv b0 2k
rb0b b0b_drv b0_b 2k
rb1 b1_drv b1 2k
rb1b b1b_drv b1_b 2k
rb2 b2_drv b2 2k
rb2b b2b_drv b2_b 2k
rb3 b3_drv b3 2k
rb3b b3b_drv b3_b 2k
rb4 b4_drv b4 2k
rb4b b4b_drv b4_b 2k
rb5 b5_drv b5 2k
rb5b b5b_drv b5_b 2k
