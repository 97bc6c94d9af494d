`timescale 1ns / 1ps

module petal_cal_tb;

  localparam real VREF       = 1.5;
  localparam real PERIOD     = 100.0;   // ns, 10 MHz
  localparam real SETTLE     = 60.0;    // ns from a trim change to a settled OUT
  localparam real RESOLVE    = 20.0;    // ns from the strobe to a valid decision
  localparam real LIMIT      = 4000.0;  // ns from reset release to the final code

  // DUT
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       rd_clamp = 1'b0;
  logic       rd_sample = 1'b0;
  logic       clamp;
  logic       sample;
  logic       swap;
  logic       cmpclk;
  logic [5:0] trim;
  logic       cal_done;
  logic       cal_sat;

  petal_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // CHANNEL MODEL
  real  offset_buffer = 0.0;
  real  offset_comparator = 0.0;
  real  step_volts = 1.4e-3;
  logic [5:0] settled_code = 6'd32;

  // A trim change reaches OUT after SETTLE, so a strobe in the same cycle as the change sees the old code.
  always begin
    @(trim);
    settled_code <= #(SETTLE) trim;
  end

  function automatic real out_volts(input int code);
    return VREF + offset_buffer + (code - 32) * step_volts;
  endfunction

  // The output holds between strobes, as the SR latch does.
  always @(posedge cmpclk) begin
    real inp;
    real inn;
    inp = swap ? VREF : out_volts(int'(settled_code));
    inn = swap ? out_volts(int'(settled_code)) : VREF;
    #(RESOLVE);
    cmp = (inp - inn + offset_comparator) > 0.0;
  end

  // REFERENCE SEARCH
  // A SAR on a monotonic decision ends at the number of codes from 1 to 63 that are not above.
  function automatic int sar_result(input bit swapped);
    int count;
    count = 0;
    for (int code = 1; code < 64; code++) begin
      real inp;
      real inn;
      bit  high;
      inp = swapped ? VREF : out_volts(code);
      inn = swapped ? out_volts(code) : VREF;
      high = ((inp - inn + offset_comparator) > 0.0) ^ swapped;
      if (!high) count++;
    end
    return count;
  endfunction

  // MONITORS
  realtime last_trim_change = 0.0;
  int      stray_changes = 0;

  // These wait inside the process because a plain always @(signal) is taken for combinational logic by
  // the Verilator build, which then never updates them.
  always begin
    @(trim);
    last_trim_change = $realtime;
  end

  // Registered outputs may only move on a rising clock edge while reset is released.
  always begin
    @(swap or cmpclk or trim or cal_done or cal_sat);
    if (rst_n && (($rtoi($realtime) % $rtoi(PERIOD)) != $rtoi(PERIOD / 2))) stray_changes++;
  end

  // COUNTS
  int passed = 0;
  int failed = 0;
  int errors = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      if (errors <= 20) $display("  error at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // EXPECTED OUTPUTS PER STEP
  task automatic check_step(input int step);
    bit in_run;
    int position;
    int bit_index;
    in_run = (step >= 4) && (step < 28);
    check(clamp == (step < 2), $sformatf("clamp %0b at step %0d", clamp, step));
    check(sample == (step < 3), $sformatf("sample %0b at step %0d", sample, step));
    check(swap == ((step >= 16) && (step < 28)), $sformatf("swap %0b at step %0d", swap, step));
    check(cmpclk == (in_run && (step % 2 == 1)), $sformatf("cmpclk %0b at step %0d", cmpclk, step));
    check(cal_done == (step >= 28), $sformatf("cal_done %0b at step %0d", cal_done, step));
    if (step < 4) check(trim == 6'd32, $sformatf("trim %0d at step %0d of the dark sample", trim, step));
    if (in_run) begin
      position  = (step - 4) % 12;
      bit_index = 5 - position / 2;
      check(trim[bit_index] == 1'b1, $sformatf("trial bit %0d clear at step %0d", bit_index, step));
      check((trim & ((6'd1 << bit_index) - 6'd1)) == 6'd0,
            $sformatf("bits under trial bit %0d set at step %0d (trim %0d)", bit_index, step, trim));
      if (position == 0) check(trim == 6'd32, $sformatf("run starts at trim %0d", trim));
    end
  endtask

  // ONE CALIBRATION
  task automatic calibrate(input real buffer_mv, input real comparator_mv, input real step_mv,
                           input real phase, input bit verbose);
    int      code_a;
    int      code_b;
    int      expected;
    bit      expected_sat;
    bit      in_budget;
    real     residual_mv;
    realtime released;
    realtime done_at;
    realtime final_at;
    int      edges;
    int      errors_before;
    logic [5:0] final_code;

    errors_before = errors;
    offset_buffer = buffer_mv * 1e-3;
    offset_comparator = comparator_mv * 1e-3;
    step_volts = step_mv * 1e-3;
    code_a = sar_result(1'b0);
    code_b = sar_result(1'b1);
    expected = (code_a + code_b + 1) / 2;
    expected_sat = (code_a == 0) || (code_a == 63) || (code_b == 0) || (code_b == 63);

    // Reset and release at a given phase after a rising edge
    rst_n = 1'b0;
    rd_clamp = 1'b0;
    rd_sample = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(clamp && sample && !swap && !cmpclk && trim == 6'd32 && !cal_done && !cal_sat,
          "outputs not at reset values while reset is low");
    #(phase - 1.0);
    rst_n = 1'b1;
    released = $realtime;
    stray_changes = 0;

    // Cycle by cycle from the first edge after release
    edges = 0;
    done_at = 0.0;
    while (edges < 40) begin
      @(posedge clk);
      edges++;
      #1;
      if (edges >= 2) check_step(edges - 2);
      else check(clamp && sample && !swap && !cmpclk && trim == 6'd32, "outputs moved inside the synchroniser");
      if (cal_done && done_at == 0.0) done_at = $realtime - 1.0;
    end
    final_code = trim;
    final_at = last_trim_change;

    // Held code, and read switches that follow the sensor
    repeat (4) begin
      @(negedge clk);
      rd_clamp = 1'b1;
      #1 check(clamp && !sample, "clamp does not follow rd_clamp after cal_done");
      @(negedge clk);
      rd_clamp = 1'b0;
      rd_sample = 1'b1;
      #1 check(!clamp && sample, "sample does not follow rd_sample after cal_done");
      @(negedge clk);
      rd_sample = 1'b0;
      #1 check(!clamp && !sample, "read switches not open");
    end
    repeat (10) @(posedge clk);
    check(trim == final_code && last_trim_change == final_at, "trim moved after the final code");
    check(!swap && !cmpclk && cal_done, "swap, cmpclk or cal_done wrong after calibration");
    check(stray_changes == 0, $sformatf("%0d output changes away from a clock edge", stray_changes));

    // Result
    residual_mv = (out_volts(int'(trim)) - VREF) * 1e3;
    in_budget = (buffer_mv <= 25.0) && (buffer_mv >= -25.0) && (comparator_mv <= 12.0) && (comparator_mv >= -12.0);
    check(int'(trim) == expected, $sformatf("code %0d, expected %0d (runs %0d and %0d)", trim, expected, code_a, code_b));
    check(cal_sat == expected_sat, $sformatf("cal_sat %0b, expected %0b", cal_sat, expected_sat));
    check(done_at > 0.0 && done_at - released <= LIMIT, $sformatf("cal_done %0.1f ns after release", done_at - released));
    check(final_at > released && final_at - released <= LIMIT,
          $sformatf("final code %0.1f ns after release", final_at - released));
    if (!expected_sat) check(residual_mv <= step_mv && residual_mv >= -step_mv,
                             $sformatf("residual %0.3f mV beyond one step", residual_mv));
    if (in_budget) check(!cal_sat, "saturated inside the offset budget");

    if (errors == errors_before) passed++;
    else failed++;
    if (verbose || errors != errors_before)
      $display("%s buffer %6.1f mV comparator %6.1f mV step %0.2f mV: runs %2d %2d code %2d sat %0b residual %6.3f mV final %0.2f us",
               (errors == errors_before) ? "PASS" : "FAIL", buffer_mv, comparator_mv, step_mv,
               code_a, code_b, trim, cal_sat, residual_mv, (final_at - released) / 1000.0);
  endtask

  // RESET DURING A RUN
  task automatic reset_midway;
    int errors_before;
    errors_before = errors;
    offset_buffer = 5e-3;
    offset_comparator = -4e-3;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #7 rst_n = 1'b1;
    repeat (22) @(posedge clk);
    #23 rst_n = 1'b0;
    #1;
    check(clamp && sample && !swap && !cmpclk && trim == 6'd32 && !cal_done && !cal_sat,
          "reset during run B did not clear the outputs at once");
    if (errors == errors_before) passed++;
    else failed++;
    $display("%s reset asserted during run B", (errors == errors_before) ? "PASS" : "FAIL");
  endtask

  // CASES
  initial begin
    real buffer_mv;
    real comparator_mv;
    real phases[4];
    real steps[2];
    real comparators[5];
    int  index;

    phases = '{10.0, 49.0, 51.0, 97.0};
    steps = '{1.27, 1.5};
    comparators = '{-10.0, -3.3, 0.7, 6.0, 10.0};

    calibrate(10.0, 6.0, 1.4, 10.0, 1'b1);
    calibrate(10.0, -6.0, 1.4, 30.0, 1'b1);
    calibrate(-15.0, 6.0, 1.4, 49.0, 1'b1);
    calibrate(-15.0, -6.0, 1.4, 51.0, 1'b1);
    calibrate(0.0, 0.0, 1.4, 77.0, 1'b1);
    calibrate(25.0, 12.0, 1.27, 97.0, 1'b1);
    calibrate(-25.0, -12.0, 1.27, 3.0, 1'b1);
    calibrate(60.0, 0.0, 1.4, 97.0, 1'b1);
    calibrate(-60.0, 4.0, 1.4, 97.0, 1'b1);
    calibrate(40.0, 8.0, 1.4, 40.0, 1'b1);
    reset_midway();

    // Sweep over the trim range
    index = 0;
    foreach (steps[s]) begin
      foreach (comparators[c]) begin
        for (buffer_mv = -45.0; buffer_mv <= 45.0; buffer_mv += 1.9) begin
          calibrate(buffer_mv, comparators[c], steps[s], phases[index % 4], 1'b0);
          index++;
        end
      end
    end
    $display("sweep of %0d offsets done", index);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "petal_cal bench failed");
    $finish;
  end

endmodule
