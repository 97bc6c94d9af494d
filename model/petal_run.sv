// Start-up calibration and reads of the channel model, with the column timing of the transistor benches.
`timescale 1ns / 1ps

module petal_run;
  import petal_model::*;

  localparam real PERIOD      = 100.0;  // ns, 10 MHz
  localparam real T_CAL       = 4100.0; // from rst_n rising, at a falling clock edge, to the first read
  localparam real READ_PERIOD = 1400.0;
  localparam real VREF        = 1.5;

  // READ EDGES FROM THE READ'S START
  localparam real T_SELECT   = 400.0;   // before the start
  localparam real T_CLAMP    = 250.0;
  localparam real T_RESET    = 350.0;
  localparam real T_RELEASED = 550.0;
  localparam real T_SAMPLE   = 850.0;
  localparam real T_RECLAMP  = 900.0;
  localparam real T_DESELECT = 950.0;
  localparam real T_WINDOW   = 100.0;   // OUT is the mean over the hold's last clock period

  // CHANNEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       row_rst_n = 1'b1;
  logic       row_sel = 1'b0;
  logic       rd_clamp = 1'b1;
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

  petal_channel channel (.*);

  initial begin
    #(PERIOD / 2);
    forever #(PERIOD / 2) clk = ~clk;
  end

  // TRIM MONITOR
  realtime last_trim_change = 0.0;
  always begin
    @(trim);
    last_trim_change = $realtime;
  end

  // ONE READ
  // Starts at the read's start, which the caller aligns to the clock grid, and ends one read period
  // later with OUT averaged over the last clock period of the hold.
  task automatic read(input real drop, output real level);
    realtime start;
    real sum;
    start = $realtime;
    fork
      begin
        #(T_CLAMP - 1.0) light = drop;
        #(T_RESET - T_CLAMP + 1.0) row_rst_n = 1'b0;
        light = 0.0;
        #(T_RELEASED - T_RESET) row_rst_n = 1'b1;
      end
      begin
        rd_sample = 1'b1;
        #(T_CLAMP) rd_clamp = 1'b0;
        #(T_SAMPLE - T_CLAMP) rd_sample = 1'b0;
        #(T_RECLAMP - T_SAMPLE) rd_clamp = 1'b1;
        #(T_DESELECT - T_RECLAMP) row_sel = 1'b0;
        #(READ_PERIOD - T_SELECT - T_DESELECT) row_sel = 1'b1;
      end
    join
    #(T_SELECT - T_WINDOW);
    sum = 0.0;
    for (int k = 0; k < 100; k++) begin
      sum += out_at($realtime);
      #(T_WINDOW / 100.0);
    end
    level = sum / 100.0;
  endtask

  // START-UP CALIBRATION
  // Reset, release and wait for the first read, whose row is selected T_SELECT before it.
  task automatic calibrate(output realtime released);
    rst_n = 1'b0;
    row_sel = 1'b0;
    rd_clamp = 1'b1;
    rd_sample = 1'b0;
    light = 0.0;
    repeat (10) @(negedge clk);
    rst_n = 1'b1;
    released = $realtime;
    #(T_CAL - T_SELECT) row_sel = 1'b1;
    #(T_SELECT);
  endtask

  // READ NOISE
  // The spread of OUT over dark reads.
  task automatic dark_noise(input int reads, output real rms);
    real sum;
    real square;
    real level;
    sum = 0.0;
    square = 0.0;
    for (int k = 0; k < reads; k++) begin
      read(0.0, level);
      sum += level;
      square += level * level;
    end
    rms = $sqrt((square - sum * sum / reads) / (reads - 1));
  endtask

  // SECANT-GAIN RANGE
  // The OUT swing at the largest drop up to which every drop's secant gain is within 2% of the
  // gain at the smallest drop.
  localparam int MAX_LEVELS = 4096;
  real drops[MAX_LEVELS];
  real levels[MAX_LEVELS];
  int  level_count = 0;

  function automatic real linear_range(input real dark);
    real first_gain;
    real swing;
    first_gain = (levels[0] - dark) / drops[0];
    swing = 0.0;
    for (int k = 0; k < level_count; k++) begin
      real gain_here;
      gain_here = (levels[k] - dark) / drops[k];
      if (gain_here > first_gain * 1.02 || gain_here < first_gain * 0.98) break;
      swing = levels[k] - dark;
    end
    return swing;
  endfunction

  // MODES
  initial begin
    string   path;
    string   mode;
    string   draws_path;
    int      seed_value;
    int      noise_value;
    bit      noise_wanted;
    real     drop;
    real     step;
    real     top;
    int      reads;
    real     dark;
    real     bright;
    real     after;
    real     level;
    realtime released;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    load(path);
    if (!$value$plusargs("seed=%d", seed_value)) seed_value = 1;
    seed(seed_value);
    noise_wanted = 1'b1;
    if ($value$plusargs("noise=%d", noise_value)) noise_wanted = (noise_value != 0);
    noise_on = noise_wanted;
    if (!$value$plusargs("mode=%s", mode)) mode = "read";
    if (!$value$plusargs("light=%g", drop)) drop = 0.95;
    if (!$value$plusargs("step=%g", step)) step = 0.01;
    if (!$value$plusargs("max=%g", top)) top = 2.0;
    if (!$value$plusargs("reads=%d", reads)) reads = 200;

    // One start-up calibration, two set-up reads, a dark, a lit and a dark read
    if (mode == "read") begin
      calibrate(released);
      read(0.0, level);
      read(0.0, level);
      read(0.0, dark);
      read(drop, bright);
      read(0.0, after);
      $display("code %0d", trim);
      $display("cal_sat %0d", cal_sat);
      $display("t_final_us %0.6f", (last_trim_change - released) * 1e-3);
      $display("out_dark %0.9f", dark);
      $display("out_light %0.9f", bright);
      $display("out_after %0.9f", after);
      $display("resid_mv %0.6f", (dark > vref ? dark - vref : vref - dark) * 1e3);
      $display("gain %0.9f", (bright - dark) / drop);
    end

    // Reads from a drop of one step up to max, noise off
    else if (mode == "linearity" || mode == "dr") begin
      real range_v;
      noise_on = 1'b0;
      calibrate(released);
      read(0.0, level);
      read(0.0, level);
      read(0.0, dark);
      for (real value = step; value <= top + step / 2.0; value += step) begin
        if (level_count == MAX_LEVELS) $fatal(1, "more than %0d levels", MAX_LEVELS);
        read(value, level);
        drops[level_count] = value;
        levels[level_count] = level;
        level_count++;
        if (mode == "linearity") $display("level %0.6f out %0.9f", value, level);
      end
      range_v = linear_range(dark);
      $display("out_dark %0.9f", dark);
      $display("range_v %0.6f", range_v);
      if (mode == "dr") begin
        real rms;
        noise_on = noise_wanted;
        dark_noise(reads, rms);
        $display("noise_uv %0.3f", rms * 1e6);
        if (rms <= 0.0) $fatal(1, "no read noise: every noise parameter is zero or noise is off");
        $display("dr_db %0.3f", 20.0 * $log10(range_v / rms));
      end
    end

    // Dark reads with noise on
    else if (mode == "noise") begin
      real rms;
      calibrate(released);
      read(0.0, level);
      read(0.0, level);
      dark_noise(reads, rms);
      $display("noise_uv %0.3f", rms * 1e6);
    end

    // One calibration and dark read per mismatch draw. A draw adds a comparator offset, a comparator
    // residual and a buffer offset (V) to the block runs' values, scales the trim step and moves the
    // weight of each trim bit (V, bit 0 first).
    else if (mode == "draws") begin
      int fd;
      int count;
      string line;
      real comparator;
      real residual_draw;
      real buffer_draw;
      real scale_draw;
      real bits[6];
      if (!$value$plusargs("draws=%s", draws_path)) $fatal(1, "no +draws=FILE");
      fd = $fopen(draws_path, "r");
      if (fd == 0) $fatal(1, "cannot open %s", draws_path);
      count = 0;
      while ($fgets(line, fd) != 0) begin
        if (line.len() < 2 || line.substr(0, 0) == "#") continue;
        if ($sscanf(line, "%g %g %g %g %g %g %g %g %g %g", comparator, residual_draw, buffer_draw, scale_draw,
                    bits[0], bits[1], bits[2], bits[3], bits[4], bits[5]) != 10 || scale_draw <= 0.0)
          $fatal(1, "unreadable draw: %s", line);
        foreach (bits[k]) dac_bit_draw[k] = bits[k];
        cmp_offset_draw = comparator;
        cmp_residual_draw = residual_draw;
        buffer_offset = buffer_draw;
        dac_scale = scale_draw;
        calibrate(released);
        read(0.0, level);
        read(0.0, level);
        read(0.0, dark);
        $display("draw %0d offset_mv %0.6f code %0d cal_sat %0d", count, (dark - vref) * 1e3, trim, cal_sat);
        count++;
      end
      $fclose(fd);
      if (count == 0) $fatal(1, "no draws in %s", draws_path);
    end

    // The buffer alone: 0.5 V steps up and down on hold
    else if (mode == "settle") begin
      real worst;
      worst = 0.0;
      for (int direction = 0; direction < 2; direction++) begin
        real from;
        real to;
        real final_level;
        realtime stepped;
        realtime last_out;
        from = (direction == 0) ? 1.5 : 2.0;
        to = (direction == 0) ? 2.0 : 1.5;
        retarget($realtime, buffer(from));
        start_value = target;
        #1000;
        stepped = $realtime;
        retarget($realtime, buffer(to));
        final_level = buffer(to);
        last_out = stepped;
        for (int k = 0; k < 10000; k++) begin
          real value;
          value = out_at(stepped + k * 0.1);
          if (value - final_level > 1e-3 || final_level - value > 1e-3) last_out = stepped + (k + 1) * 0.1;
        end
        if (last_out - stepped > worst) worst = last_out - stepped;
        #1000;
      end
      $display("t_settle_ns %0.3f", worst);
    end

    else $fatal(1, "unknown +mode=%s", mode);
    $finish;
  end

endmodule
