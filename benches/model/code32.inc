* Trim code 32 on the DAC bits, vdda levels through the up-shifter's output resistance.
vcodehigh code_high 0 {vdd}
rb0 b0 0 2k
rb0b b0_b code_high 2k
rb1 b1 0 2k
rb1b b1_b code_high 2k
rb2 b2 0 2k
rb2b b2_b code_high 2k
rb3 b3 0 2k
rb3b b3_b code_high 2k
rb4 b4 0 2k
rb4b b4_b code_high 2k
rb5 b5 code_high 2k
rb5b b5_b 0 2k
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b trim_a trim_b vbdac vbnc vdda 0 petal_tdac
