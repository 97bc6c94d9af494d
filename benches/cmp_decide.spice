petal_cmp decisions at 1 mV of input difference, swap low and swap high

.include ../ip/petal_cmp.spice
.include ../ip/petal_lsup.spice

.param vcm=1.5

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* CLOCK AND SWAP FROM THE LOGIC
* Swap goes high at 705 ns, in the low phase after the seventh strobe.
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk_l 2k
xw_clk clk_l 0 cparasitic c=5f
xlclk clk_l clk clk_b vdda vddl 0 petal_lsup
vswap swap_src 0 pwl(0 0 705n 0 706n {vddl})
rswap swap_src swap_l 2k
xw_swap swap_l 0 cparasitic c=5f
xlswap swap_l swap swap_b vdda vddl 0 petal_lsup

* REFERENCE SIDE
vref vref_src 0 {vcm}
rref vref_src inn 1k
xcref inn 0 cap_cmim w=57.7u l=57.7u

* BUFFER SIDE
* The difference alternates between -1 mV and +1 mV, 5 ns after each falling clock edge, so
* every counted decision moves out.
vdif in_src vref_src pulse(-1m 1m 105n 1n 1n 99n 200n)
rbuf in_src inp 2k
xcbuf inp 0 cap_cmim w=57.7u l=57.7u

xdut inp inn swap swap_b clk clk_b out vdda vddl 0 petal_cmp

* LOGIC INPUT AND WIRE
xw_out out 0 cparasitic c=10f
xload out_l out vddl 0 sg13g2_buf_1

.control
save out vddl
tran 0.1n 1.45u
let vl = mean(v(vddl))
let half = vl/2
set half = $&half
let worst = 0
let wrong = 0

* DECISIONS
* Strobes 0 and 7 set the latch after start-up and after the swap, and are not counted. Before
* swap, out is high for +1 mV (odd strobes); after it, for -1 mV (even strobes). Each delay is
* preset, because a failed measure keeps the old value.
foreach k 1 2 3 4 5 6 8 9 10 11 12 13
  let t_clk = 50.5e-9 + 100e-9*$k
  let t_look = t_clk + 95e-9
  set t_clk = $&t_clk
  set t_look = $&t_look
  meas tran level_$k find v(out) at=$t_look
  let high = level_$k gt half
  let expect = 1 - $k % 2
  if $k < 7
    let expect = $k % 2
  end
  if high ne expect
    let wrong = wrong + 1
  end
  let cross_$k = 1
  meas tran cross_$k when v(out)=$half cross=1 td=$t_clk
  let worst = max(worst, cross_$k - $t_clk)
end

* FIGURES
let t_decide_ns = 1e9*worst
echo "t_decide_ns = $&t_decide_ns"
echo "wrong = $&wrong"
.endc

.end
