`timescale 1ns / 1ps

module petal_cal_tb;
  import petal_model::*;

  localparam real VREF       = 1.5;
  localparam real PERIOD     = 100.0;   // ns, 10 MHz
  localparam real LIMIT      = 4000.0;  // ns from reset release to the final code

  // CHANNEL MODEL WITH PETAL_CAL
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       row_rst_n = 1'b1;
  logic       row_sel = 1'b0;
  logic       rd_clamp = 1'b0;
  logic       rd_sample = 1'b0;
  real        light = 0.0;
  real        vref = VREF;
  real        out;
  logic       clamp;
  logic       sample;
  logic       swap;
  logic       cmpclk;
  logic       cmp;
  logic [5:0] trim;
  logic       cal_done;
  logic       cal_sat;

  petal_channel dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // EXPECTED SEARCH
  // OUT while calibrating, with the row deselected so that the CDS input stands still.
  function automatic real out_volts(input int code);
    return buffer(VREF + cds_clamp_step + cds_sample_step) + trim_shift(6'(code)) + buffer_offset;
  endfunction

  // The comparator's pin as the model decides it, and the search that petal_cal must make on it.
  function automatic bit cmp_pin(input int code, input bit swapped);
    real difference;
    real offset;
    difference = out_volts(code) - VREF;
    offset = cmp_offset + cmp_offset_draw;
    return swapped ? (difference < cmp_residual - offset) : (difference > cmp_residual + offset);
  endfunction

  function automatic int sar_result(input bit swapped);
    int code;
    code = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      code |= 1 << bit_index;
      if (cmp_pin(code, swapped) ^ swapped) code &= ~(1 << bit_index);
    end
    return code;
  endfunction

  // MONITORS
  // Every strobe's decision as petal_cal reads it at the clock edge that ends the strobe cycle.
  bit decisions[$];

  always @(posedge clk) if (rst_n && cmpclk) decisions.push_back(cmp ^ swap);

  function automatic int run_code(input int first);
    int code;
    code = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      code |= 1 << bit_index;
      if (decisions[first + 5 - bit_index]) code &= ~(1 << bit_index);
    end
    return code;
  endfunction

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
  real natural_step_mv;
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
    int      settled_a;
    int      settled_b;
    int      settled;
    int      expected;
    bit      expected_sat;
    bit      in_budget;
    real     residual_mv;
    real     bound_mv;
    real     buffer_total_mv;
    real     comparator_total_mv;
    realtime released;
    realtime done_at;
    realtime final_at;
    int      edges;
    int      errors_before;
    logic [5:0] final_code;

    errors_before = errors;
    bound_mv = step_mv + (cmp_residual > 0.0 ? cmp_residual : -cmp_residual) * 1e3;
    buffer_offset = buffer_mv * 1e-3;
    cmp_offset_draw = comparator_mv * 1e-3;
    dac_scale = step_mv / natural_step_mv;
    settled_a = sar_result(1'b0);
    settled_b = sar_result(1'b1);
    settled = (settled_a + settled_b + 1) / 2;

    // Reset and release at a given phase after a rising edge
    rst_n = 1'b0;
    rd_clamp = 1'b0;
    rd_sample = 1'b0;
    decisions.delete();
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

    // Result, on the model's OUT once settled
    residual_mv = (out_at($realtime) - VREF) * 1e3;
    // The budget holds the channel's whole offsets, the model's own included.
    buffer_total_mv = (out_volts(32) - VREF) * 1e3;
    comparator_total_mv = (cmp_offset + cmp_offset_draw) * 1e3;
    in_budget = (buffer_total_mv <= 25.0) && (buffer_total_mv >= -25.0) && (comparator_total_mv <= 12.0)
                && (comparator_total_mv >= -12.0);
    // The code must follow from the decisions taken. Against a settled OUT it may differ by one, since
    // OUT is still settling from the last trim change at each strobe.
    check(decisions.size() == 12, $sformatf("%0d strobes, expected 12", decisions.size()));
    if (decisions.size() == 12) begin
      code_a = run_code(0);
      code_b = run_code(6);
    end else begin
      code_a = -1;
      code_b = -1;
    end
    expected = (code_a + code_b + 1) / 2;
    expected_sat = (code_a == 0) || (code_a == 63) || (code_b == 0) || (code_b == 63);
    check(int'(trim) == expected, $sformatf("code %0d, expected %0d (runs %0d and %0d)", trim, expected, code_a, code_b));
    check(int'(trim) - settled <= 1 && settled - int'(trim) <= 1,
          $sformatf("code %0d, %0d against a settled OUT (runs %0d and %0d)", trim, settled, settled_a, settled_b));
    check(cal_sat == expected_sat, $sformatf("cal_sat %0b, expected %0b", cal_sat, expected_sat));
    check(done_at > 0.0 && done_at - released <= LIMIT, $sformatf("cal_done %0.1f ns after release", done_at - released));
    check(final_at > released && final_at - released <= LIMIT,
          $sformatf("final code %0.1f ns after release", final_at - released));
    // The search centres on the comparator's residual, so one step and that residual bound the result.
    if (!expected_sat) check(residual_mv <= bound_mv && residual_mv >= -bound_mv,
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
    buffer_offset = 5e-3;
    cmp_offset_draw = -4e-3;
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

    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    load(path);
    noise_on = 1'b0;
    natural_step_mv = (dac_shift[63] - dac_shift[0]) / 63.0 * 1e3;
    $display("model parameters from %s: trim step %0.3f mV, comparator offset %0.2f mV", path, natural_step_mv,
             cmp_offset * 1e3);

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
