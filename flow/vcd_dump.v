// Value changes of the whole gate-level bench, read back for the power estimate.
module petal_cal_dump;
  initial $dumpvars;
endmodule
