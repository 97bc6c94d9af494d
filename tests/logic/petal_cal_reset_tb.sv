`timescale 1ns / 1ps

module petal_cal_reset_tb;

  // DUT
  // Every input starts unknown, as it would before the supplies and the clock are up.
  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic       rd_clamp;
  logic       rd_sample;
  logic       clamp;
  logic       sample;
  logic       swap;
  logic       cmpclk;
  logic [5:0] trim;
  logic       cal_done;
  logic       cal_sat;

  petal_cal dut (.*);

  logic       clock_on = 1'b0;

  always #50 if (clock_on) clk = ~clk;

  // COUNTS
  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;      // samples with an X or Z on any output

  // Icarus 13 gives a wrong $isunknown on an inline concatenation, so the outputs are gathered first.
  logic [11:0] outputs;
  assign outputs = {clamp, sample, swap, cmpclk, trim, cal_done, cal_sat};

  function automatic bit outputs_known();
    return !$isunknown(outputs);
  endfunction

  function automatic bit at_reset_values();
    return outputs_known() && clamp && sample && !swap && !cmpclk && trim == 6'd32 && !cal_done && !cal_sat;
  endfunction

  task automatic report(input bit ok, input string what);
    if (ok) passed++;
    else failed++;
    $display("%s %s (clamp %b sample %b swap %b cmpclk %b trim %b cal_done %b cal_sat %b)",
             ok ? "PASS" : "FAIL", what, clamp, sample, swap, cmpclk, trim, cal_done, cal_sat);
  endtask

  // Samples every 10 ns and counts each one with an unknown output.
  task automatic watch(input int samples, output int unknown);
    unknown = 0;
    repeat (samples) begin
      #10;
      if (!outputs_known()) unknown++;
    end
    unknown_outputs += unknown;
  endtask

  initial begin
    int unknown;
    int code;

    // Reset applied with no clock and unknown inputs
    #20 rst_n = 1'b0;
    #1 report(at_reset_values(), "reset applied with the clock stopped and inputs unknown");
    if (!at_reset_values()) unknown_outputs++;

    // Clock running, comparator still unknown
    clk = 1'b0;
    clock_on = 1'b1;
    rd_clamp = 1'b0;
    rd_sample = 1'b0;
    watch(50, unknown);
    report(unknown == 0 && at_reset_values(), "reset held over five clock cycles with cmp unknown");

    // Release and calibrate
    cmp = 1'b0;
    @(posedge clk);
    #37 rst_n = 1'b1;
    fork
      forever begin
        @(posedge cmpclk);
        #20 cmp = ~cmp;
      end
      watch(400, unknown);
    join_any
    disable fork;
    report(unknown == 0 && cal_done, "no unknown output from release to 4 us");

    // Read switches after calibration
    rd_clamp = 1'b1;
    #50 rd_sample = 1'b1;
    #50;
    report(outputs_known() && clamp && sample, "read switches follow the sensor after cal_done");
    rd_clamp = 1'b0;
    rd_sample = 1'b0;

    // Reset asserted between clock edges during run A
    rst_n = 1'b0;
    #100 @(posedge clk);
    #23 rst_n = 1'b1;
    repeat (12) @(posedge clk);
    #41 rst_n = 1'b0;
    #1 report(at_reset_values(), "reset asserted between clock edges during run A");
    if (!at_reset_values()) unknown_outputs++;

    // Release straight after an edge, with the comparator stuck high
    cmp = 1'b1;
    @(posedge clk);
    #1 rst_n = 1'b1;
    watch(400, unknown);
    code = trim;
    report(unknown == 0 && cal_done && cal_sat && code == 32, "stuck comparator rails both runs and sets cal_sat with no unknown output");

    $display("unknown outputs: %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "petal_cal reset test failed");
    $finish;
  end

endmodule
