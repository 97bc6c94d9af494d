`timescale 1ns / 1ps

module petal_cal_pattern_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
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

  // EVENTS
  // Each line is "time_ns name value". A sample line prints the outputs under its index.
  initial begin
    string path;
    string name;
    int    file;
    int    count;
    int    value;
    int    lines;
    real   at;

    if (!$value$plusargs("events=%s", path)) $fatal(1, "no +events=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    lines = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %s %d\n", at, name, value);
      lines++;
      if (count != 3) $fatal(1, "%s: line %0d is not 'time name value'", path, lines);
      if (at < $realtime) $fatal(1, "%s: line %0d goes back in time", path, lines);
      #(at - $realtime);
      if (name == "clk") clk = value[0];
      else if (name == "rst_n") rst_n = value[0];
      else if (name == "cmp") cmp = value[0];
      else if (name == "rd_clamp") rd_clamp = value[0];
      else if (name == "rd_sample") rd_sample = value[0];
      else if (name == "sample")
        $display("sample %0d %b%b%b%b%b%b%b", value, clamp, sample, swap, cmpclk, trim, cal_done, cal_sat);
      else $fatal(1, "%s: line %0d names no input", path, lines);
    end
    $fclose(file);
    $display("end of pattern, %0d lines", lines);
    $finish;
  end

endmodule
