// Start-up calibration of the two channels of a PETAL pair, released together.
`timescale 1ns / 1ps

module petal_pair_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_a,
    input  logic       cmp_b,
    input  logic       rd_clamp,
    input  logic       rd_sample,
    output logic       clamp_a,
    output logic       sample_a,
    output logic       swap_a,
    output logic       cmpclk_a,
    output logic [5:0] code_a,
    output logic       cal_done_a,
    output logic       cal_sat_a,
    output logic       clamp_b,
    output logic       sample_b,
    output logic       swap_b,
    output logic       cmpclk_b,
    output logic [5:0] code_b,
    output logic       cal_done_b,
    output logic       cal_sat_b
);

  petal_cal cal_a (
      .clk, .rst_n, .cmp(cmp_a), .rd_clamp, .rd_sample,
      .clamp(clamp_a), .sample(sample_a), .swap(swap_a), .cmpclk(cmpclk_a), .trim(code_a),
      .cal_done(cal_done_a), .cal_sat(cal_sat_a)
  );

  petal_cal cal_b (
      .clk, .rst_n, .cmp(cmp_b), .rd_clamp, .rd_sample,
      .clamp(clamp_b), .sample(sample_b), .swap(swap_b), .cmpclk(cmpclk_b), .trim(code_b),
      .cal_done(cal_done_b), .cal_sat(cal_sat_b)
  );

endmodule
