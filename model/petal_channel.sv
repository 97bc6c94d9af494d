// Real-number model of one PETAL channel, with petal_cal closing the calibration loop.
`timescale 1ns / 1ps

// BLOCK PARAMETERS
// Every value comes from a parameter file that the model bench writes from block runs at one corner.
package petal_model;

  localparam int MAX_POINTS = 256;

  // pixel and column followers
  real pd_reset;                        // pd after the reset switch opens, V
  int  follower_points;
  real follower_pd[MAX_POINTS];
  real follower_in[MAX_POINTS];         // CDS input at follower_pd, V
  real follower_noise;                  // rms at the CDS input, one sample, V

  // CDS
  real cds_gain;                        // hold over CDS input, clamp open, sample closed
  real cds_clamp_step;                  // hold step as the clamp opens, V
  real cds_sample_step;                 // hold step as the sample switch opens, V
  real cds_noise_clamp;                 // kT/C of the clamp on hold, rms V
  real cds_noise_hold;                  // kT/C of the sample on hold, rms V

  // buffer into 5 pF
  int  buffer_points;
  real buffer_hold[MAX_POINTS];
  real buffer_out[MAX_POINTS];          // out at buffer_hold, code 32, V
  real buffer_tau;                      // s
  real buffer_slew_rise;                // V/s
  real buffer_slew_fall;                // V/s
  real buffer_noise;                    // rms at out, V

  // trim DAC
  real dac_shift[64];                   // out at each code minus out at code 32, V
  real hold_trim[6];                    // hold's step as each trim bit rises with the sample open, V

  // comparator
  real cmp_offset;                      // V, the part that the swap cancels
  real cmp_residual;                    // V, the part that it leaves
  real cmp_delay;                       // s
  real cmp_noise;                       // rms, input-referred, V

  // Mismatch draws add these on top of the block runs, which have none.
  real buffer_offset = 0.0;             // V at out
  real cmp_offset_draw = 0.0;           // V at the comparator's input
  real cmp_residual_draw = 0.0;         // V, what the swap leaves
  real dac_scale = 1.0;                 // trim step against the block run's
  real dac_bit_draw[6];                 // V added to each bit's weight, 0 unless drawn

  bit  noise_on = 1'b1;
  int unsigned noise_state = 32'd1;

  // PARAMETER FILE
  // One parameter a line, "name value" or "name[index] value"; a missing or unknown name is fatal.
  task automatic load(input string path);
    int    fd;
    int    index;
    int    given;
    string line;
    string name;
    string base;
    real   value;
    bit    seen_follower_pd[MAX_POINTS];
    bit    seen_follower_in[MAX_POINTS];
    bit    seen_buffer_hold[MAX_POINTS];
    bit    seen_buffer_out[MAX_POINTS];
    bit    seen_dac[64];
    bit    seen_hold_trim[6];

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    given = 0;
    follower_points = 0;
    buffer_points = 0;
    foreach (seen_dac[k]) seen_dac[k] = 1'b0;
    foreach (seen_hold_trim[k]) seen_hold_trim[k] = 1'b0;
    for (int k = 0; k < MAX_POINTS; k++) begin
      seen_follower_pd[k] = 1'b0;
      seen_follower_in[k] = 1'b0;
      seen_buffer_hold[k] = 1'b0;
      seen_buffer_out[k] = 1'b0;
    end

    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %g", name, value) != 2) $fatal(1, "model parameters: unreadable line: %s", line);
      index = -1;
      base = name;
      for (int c = 0; c < name.len(); c++) begin
        if (name.substr(c, c) == "[") begin
          base = name.substr(0, c - 1);
          if ($sscanf(name.substr(c + 1, name.len() - 2), "%d", index) != 1 || index < 0)
            $fatal(1, "model parameters: bad index in %s", name);
          break;
        end
      end

      if (index >= 0) begin
        if (index >= MAX_POINTS || (base == "dac_shift" && index > 63) || (base == "hold_trim" && index > 5))
          $fatal(1, "model parameters: index out of range in %s", name);
        if (base == "follower_pd") begin follower_pd[index] = value; seen_follower_pd[index] = 1'b1; end
        else if (base == "follower_in") begin follower_in[index] = value; seen_follower_in[index] = 1'b1; end
        else if (base == "buffer_hold") begin buffer_hold[index] = value; seen_buffer_hold[index] = 1'b1; end
        else if (base == "buffer_out") begin buffer_out[index] = value; seen_buffer_out[index] = 1'b1; end
        else if (base == "dac_shift") begin dac_shift[index] = value; seen_dac[index] = 1'b1; end
        else if (base == "hold_trim") begin hold_trim[index] = value; seen_hold_trim[index] = 1'b1; end
        else $fatal(1, "model parameters: unknown table %s", base);
        continue;
      end

      given++;
      if (name == "pd_reset") pd_reset = value;
      else if (name == "follower_points") follower_points = $rtoi(value);
      else if (name == "follower_noise") follower_noise = value;
      else if (name == "cds_gain") cds_gain = value;
      else if (name == "cds_clamp_step") cds_clamp_step = value;
      else if (name == "cds_sample_step") cds_sample_step = value;
      else if (name == "cds_noise_clamp") cds_noise_clamp = value;
      else if (name == "cds_noise_hold") cds_noise_hold = value;
      else if (name == "buffer_points") buffer_points = $rtoi(value);
      else if (name == "buffer_tau") buffer_tau = value;
      else if (name == "buffer_slew_rise") buffer_slew_rise = value;
      else if (name == "buffer_slew_fall") buffer_slew_fall = value;
      else if (name == "buffer_noise") buffer_noise = value;
      else if (name == "cmp_offset") cmp_offset = value;
      else if (name == "cmp_residual") cmp_residual = value;
      else if (name == "cmp_delay") cmp_delay = value;
      else if (name == "cmp_noise") cmp_noise = value;
      else $fatal(1, "model parameters: unknown name %s", name);
    end
    $fclose(fd);

    // COMPLETENESS
    if (given != 17) $fatal(1, "model parameters: %0d of the 17 scalars in %s", given, path);
    if (follower_points < 2 || follower_points > MAX_POINTS || buffer_points < 2 || buffer_points > MAX_POINTS)
      $fatal(1, "model parameters: follower_points %0d, buffer_points %0d", follower_points, buffer_points);
    for (int k = 0; k < follower_points; k++) begin
      if (!seen_follower_pd[k] || !seen_follower_in[k]) $fatal(1, "model parameters: follower point %0d missing", k);
      if (k > 0 && follower_pd[k] <= follower_pd[k - 1]) $fatal(1, "model parameters: follower_pd not ascending at %0d", k);
    end
    for (int k = 0; k < buffer_points; k++) begin
      if (!seen_buffer_hold[k] || !seen_buffer_out[k]) $fatal(1, "model parameters: buffer point %0d missing", k);
      if (k > 0 && buffer_hold[k] <= buffer_hold[k - 1]) $fatal(1, "model parameters: buffer_hold not ascending at %0d", k);
    end
    foreach (seen_dac[k]) if (!seen_dac[k]) $fatal(1, "model parameters: dac_shift[%0d] missing", k);
    foreach (seen_hold_trim[k]) if (!seen_hold_trim[k]) $fatal(1, "model parameters: hold_trim[%0d] missing", k);
    if (buffer_tau <= 0.0 || buffer_slew_rise <= 0.0 || buffer_slew_fall <= 0.0 || cmp_delay < 0.0)
      $fatal(1, "model parameters: buffer_tau, slew or cmp_delay out of range");
  endtask

  // TABLES
  // Linear between points, and held at the end points outside them.
  function automatic real follower(input real pd);
    if (pd <= follower_pd[0]) return follower_in[0];
    for (int k = 1; k < follower_points; k++)
      if (pd <= follower_pd[k])
        return follower_in[k - 1] + (follower_in[k] - follower_in[k - 1]) * (pd - follower_pd[k - 1])
               / (follower_pd[k] - follower_pd[k - 1]);
    return follower_in[follower_points - 1];
  endfunction

  function automatic real buffer(input real hold);
    if (hold <= buffer_hold[0]) return buffer_out[0];
    for (int k = 1; k < buffer_points; k++)
      if (hold <= buffer_hold[k])
        return buffer_out[k - 1] + (buffer_out[k] - buffer_out[k - 1]) * (hold - buffer_hold[k - 1])
               / (buffer_hold[k] - buffer_hold[k - 1]);
    return buffer_out[buffer_points - 1];
  endfunction

  // A draw moves each bit's weight; code 32 stays the reference of dac_shift.
  function automatic real trim_shift(input logic [5:0] code);
    real shift;
    shift = dac_shift[code] * dac_scale;
    for (int k = 0; k < 6; k++) shift += (real'(code[k]) - real'(k == 5)) * dac_bit_draw[k];
    return shift;
  endfunction

  // hold's move when the trim code changes from one code to another with the sample open
  function automatic real hold_kick(input logic [5:0] from_code, input logic [5:0] to_code);
    real kick;
    kick = 0.0;
    for (int k = 0; k < 6; k++) kick += (real'(to_code[k]) - real'(from_code[k])) * hold_trim[k];
    return kick;
  endfunction

  // NOISE
  // xorshift32 and Box-Muller, so that Icarus and Verilator draw the same sequence.
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return (real'(noise_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gauss(input real sigma);
    real u1;
    real u2;
    if (!noise_on || sigma == 0.0) return 0.0;
    u1 = uniform();
    u2 = uniform();
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic void seed(input int unsigned value);
    noise_state = (value == 0) ? 32'd1 : value;
  endfunction

  // BUFFER RESPONSE
  // out heads for its target, slew-limited while the first-order response would be faster than
  // the slew rate, then exponentially. Each change of the target starts a new segment from where
  // out is, so out can be read exactly at any time.
  real     target = 0.0;
  real     start_value = 0.0;
  realtime start_time = 0.0;

  function automatic real out_at(input realtime now);
    real distance;
    real size;
    real slew;
    real elapsed;
    real slewing;
    distance = target - start_value;
    size = (distance > 0.0) ? distance : -distance;
    slew = (distance > 0.0) ? buffer_slew_rise : buffer_slew_fall;
    elapsed = (now - start_time) * 1e-9;
    if (size == 0.0) return target;
    if (size <= slew * buffer_tau) return target - distance * $exp(-elapsed / buffer_tau);
    slewing = (size - slew * buffer_tau) / slew;
    if (elapsed < slewing) return start_value + distance / size * slew * elapsed;
    return target - distance / size * slew * buffer_tau * $exp(-(elapsed - slewing) / buffer_tau);
  endfunction

  function automatic void retarget(input realtime now, input real value);
    start_value = out_at(now);
    start_time = now;
    target = value;
  endfunction

endpackage


// PIXEL AND COLUMN FOLLOWERS
// pd drops by light while the pixel integrates and returns to pd_reset while row_rst_n is low.
// Deselected, the column keeps its last level, which the CDS never sees with its clamp closed.
module petal_follower_model (
    input  logic row_rst_n,
    input  logic row_sel,
    input  real  light,
    output real  pd,
    output real  cds_in
);
  import petal_model::*;

  always @(row_rst_n or row_sel or light) begin
    pd = row_rst_n ? pd_reset - light : pd_reset;
    if (row_sel) cds_in = follower(pd);
  end
endmodule


// CDS
// With the clamp closed x sits at vref. Once it opens x follows the input by the charge-sharing
// gain from the level it had then, and the sample switch freezes it onto hold. The kT/C of each
// switch and the follower's noise at each of the two samples are drawn as the switch opens. While
// the sample is open, each change of the trim code kicks hold through the wiring's coupling.
module petal_cds_model (
    input  logic       clamp,           // high closes the switch
    input  logic       sample,          // high closes the switch
    input  real        cds_in,
    input  real        vref,
    input  logic [5:0] trim,
    output real        hold
);
  import petal_model::*;

  logic clamp_was = 1'b1;
  logic sample_was = 1'b1;
  real  x_start = 0.0;
  real  in_start = 0.0;
  real  x = 0.0;
  real  held = 0.0;
  logic [5:0] trim_was = 6'd32;

  always @(clamp or sample or cds_in or vref or trim) begin
    if (!sample && trim != trim_was) held += hold_kick(trim_was, trim);
    trim_was = trim;
    if (clamp_was && !clamp) begin
      x_start = vref + cds_clamp_step + gauss(cds_noise_clamp);
      in_start = cds_in + gauss(follower_noise);
    end
    x = clamp ? vref : x_start + cds_gain * (cds_in - in_start);
    if (sample_was && !sample)
      held = x + cds_sample_step + gauss(cds_noise_hold) + cds_gain * gauss(follower_noise);
    hold = sample ? x : held;
    clamp_was = clamp;
    sample_was = sample;
  end
endmodule


// BUFFER AND TRIM DAC
// The buffer's noise is drawn once a hold, as the sample switch opens.
module petal_buffer_model #(
    parameter real OUT_STEP = 10.0      // ns between updates of the out port
) (
    input  real        hold,
    input  logic       sample,
    input  logic [5:0] trim,
    output real        out
);
  import petal_model::*;

  logic sample_was = 1'b1;
  real  noise_held = 0.0;

  function automatic real level(input real from_hold, input logic [5:0] code);
    return buffer(from_hold) + trim_shift(code) + buffer_offset + noise_held;
  endfunction

  always @(hold or sample or trim) begin
    if (sample_was && !sample) noise_held = gauss(buffer_noise);
    sample_was = sample;
    retarget($realtime, level(hold, trim));
    out = out_at($realtime);
  end

  // A mismatch draw changes package variables, which no event follows.
  always begin
    #(OUT_STEP);
    if (level(hold, trim) != target) retarget($realtime, level(hold, trim));
    out = out_at($realtime);
  end
endmodule


// COMPARATOR
// Decides at the strobe's rising edge on OUT - VREF against its trip point, which the swap moves
// from cmp_residual + cmp_offset to cmp_residual - cmp_offset, and holds the decision as its SR
// latch does.
module petal_cmp_model (
    input  logic cmpclk,
    input  logic swap,
    input  real  vref,
    output logic cmp
);
  import petal_model::*;

  initial cmp = 1'b0;

  always @(posedge cmpclk) begin
    real difference;
    real offset;
    bit  decision;
    difference = out_at($realtime) - vref + gauss(cmp_noise);
    offset = cmp_offset + cmp_offset_draw;
    decision = swap ? (difference < cmp_residual + cmp_residual_draw - offset)
                    : (difference > cmp_residual + cmp_residual_draw + offset);
    cmp <= #(cmp_delay * 1e9) decision;
  end
endmodule


// CHANNEL
module petal_channel (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       row_rst_n,       // low resets pd
    input  logic       row_sel,
    input  logic       rd_clamp,
    input  logic       rd_sample,
    input  real        light,           // pd's drop since its last reset, V
    input  real        vref,
    output real        out,
    output logic       clamp,
    output logic       sample,
    output logic       swap,
    output logic       cmpclk,
    output logic       cmp,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cal_sat
);
  real pd;
  real cds_in;
  real hold;

  petal_follower_model follower (.row_rst_n, .row_sel, .light, .pd, .cds_in);
  petal_cds_model      cds (.clamp, .sample, .cds_in, .vref, .trim, .hold);
  petal_buffer_model   buffer (.hold, .sample, .trim, .out);
  petal_cmp_model      comparator (.cmpclk, .swap, .vref, .cmp);

  petal_cal logic_core (.clk, .rst_n, .cmp, .rd_clamp, .rd_sample, .clamp, .sample, .swap, .cmpclk, .trim,
                        .cal_done, .cal_sat);
endmodule
