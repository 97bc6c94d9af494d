// Start-up offset calibration of one PETAL channel, counted in 10 MHz cycles.
`timescale 1ns / 1ps

module petal_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,        // high when the comparator's inp is above its inn
    input  logic       rd_clamp,
    input  logic       rd_sample,
    output logic       clamp,      // high closes the switch
    output logic       sample,     // high closes the switch
    output logic       swap,
    output logic       cmpclk,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cal_sat
);

  // SEQUENCE STEPS
  // The step counter is 0 in the first cycle after the synchroniser lets go.
  localparam logic [4:0] CLAMP_OPEN  = 5'd2;
  localparam logic [4:0] SAMPLE_OPEN = 5'd3;
  localparam logic [4:0] RUN_A       = 5'd4;
  localparam logic [4:0] RUN_B       = 5'd16;
  localparam logic [4:0] MEAN        = 5'd28;

  localparam logic [5:0] MID_CODE    = 6'd32;

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // SEQUENCER
  logic [4:0] step;
  logic [4:0] step_next;
  logic       seq_clamp;
  logic       seq_sample;

  assign step_next = (step == MEAN) ? step : step + 5'd1;

  // SAR DECISION
  // The trial mask is one-hot, and its bit 0 marks the last strobe of a run.
  logic [5:0] trial;
  logic [5:0] code_a;                 // result of run A
  logic       above;                  // OUT above VREF
  logic [5:0] decided;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0] sum;                    // bit 0 is dropped by the rounding shift
  /* verilator lint_on UNUSEDSIGNAL */

  assign above   = cmp ^ swap;
  assign decided = above ? (trim & ~trial) : trim;
  assign sum     = {1'b0, code_a} + {1'b0, decided} + 7'd1;

  function automatic logic railed(input logic [5:0] code);
    railed = (code == 6'd0) || (code == 6'd63);
  endfunction

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      step       <= 5'd0;
      seq_clamp  <= 1'b1;
      seq_sample <= 1'b1;
      swap       <= 1'b0;
      cmpclk     <= 1'b0;
      trim       <= MID_CODE;
      trial      <= MID_CODE;
      code_a     <= 6'd0;
      cal_done   <= 1'b0;
      cal_sat    <= 1'b0;
    end else begin
      step       <= step_next;
      seq_clamp  <= step_next < CLAMP_OPEN;
      seq_sample <= step_next < SAMPLE_OPEN;
      swap       <= (step_next >= RUN_B) && (step_next < MEAN);
      cmpclk     <= (step_next >= RUN_A) && (step_next < MEAN) && step_next[0];
      cal_done   <= step_next == MEAN;

      // The comparator has had the whole strobe cycle to resolve.
      if (cmpclk) begin
        if (!trial[0]) begin
          trim  <= decided | (trial >> 1);
          trial <= trial >> 1;
        end else if (!swap) begin
          code_a <= decided;
          trim   <= MID_CODE;
          trial  <= MID_CODE;
        end else begin
          trim    <= sum[6:1];
          cal_sat <= railed(code_a) || railed(decided);
        end
      end
    end
  end

  // READ SWITCHES
  // After calibration the sensor's column timing passes straight through, so a read is not delayed by a cycle.
  assign clamp  = cal_done ? rd_clamp  : seq_clamp;
  assign sample = cal_done ? rd_sample : seq_sample;

endmodule
