// Pair logic for the bench: petal_pair_cal, or with late high, b taking the reset release a clock after a.
`timescale 1ns / 1ps

module petal_pair_bench (
    input  logic clk, rst_n, late, cmp_a, cmp_b, rd_clamp, rd_sample,
    output logic clamp_a, sample_a, swap_a, cmpclk_a,
    output logic [5:0] code_a,
    output logic cal_done_a, cal_sat_a,
    output logic clamp_b, sample_b, swap_b, cmpclk_b,
    output logic [5:0] code_b,
    output logic cal_done_b, cal_sat_b
);

  // LATE RELEASE
  logic rst_n_late;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_n_late <= 1'b0;
    else        rst_n_late <= 1'b1;
  end

  // TWO COPIES OF THE PAIR
  // b's outputs as {clamp, sample, swap, cmpclk, code, cal_done, cal_sat}
  logic [11:0] b_together;
  logic [11:0] b_late;

  petal_pair_cal together (
      .clk, .rst_n, .cmp_a, .cmp_b, .rd_clamp, .rd_sample,
      .clamp_a, .sample_a, .swap_a, .cmpclk_a, .code_a, .cal_done_a, .cal_sat_a,
      .clamp_b(b_together[11]), .sample_b(b_together[10]), .swap_b(b_together[9]), .cmpclk_b(b_together[8]),
      .code_b(b_together[7:2]), .cal_done_b(b_together[1]), .cal_sat_b(b_together[0])
  );

  // Only b's half of this copy is used; its a half runs on with no comparator.
  petal_pair_cal apart (
      .clk, .rst_n(rst_n_late), .cmp_a(1'b0), .cmp_b, .rd_clamp, .rd_sample,
      .clamp_a(), .sample_a(), .swap_a(), .cmpclk_a(), .code_a(), .cal_done_a(), .cal_sat_a(),
      .clamp_b(b_late[11]), .sample_b(b_late[10]), .swap_b(b_late[9]), .cmpclk_b(b_late[8]),
      .code_b(b_late[7:2]), .cal_done_b(b_late[1]), .cal_sat_b(b_late[0])
  );

  assign {clamp_b, sample_b, swap_b, cmpclk_b, code_b, cal_done_b, cal_sat_b} = late ? b_late : b_together;

endmodule
