// eggwake_sar model testbench

`timescale 1ns / 1ps

module model_tb;

  // Pin ranges and timing of the macro
  localparam real full_scale   = 1.2;                      // V, differential peak
  localparam real lsb          = 2.0 * full_scale / 1024;  // V
  localparam real vcm          = 0.6;                      // V
  localparam real clock_period = 1000.0;                   // ns
  localparam real conversion   = 16 * clock_period;        // ns
  localparam real release_time = 2000.0;                   // ns

  // Stimulus settings
  // Codes after a wake are skipped until the array has tracked a few full cycles.
  localparam int  settle_codes = 4;
  localparam real sine_start   = 10e3;   // ns
  // The sine is updated finely only while the macro samples, because the model
  // holds its input between updates and ignores it while the sampler is open.
  // Each update applies the value at the middle of its step, which takes the
  // step's error out of the tracking distortion.
  localparam real sine_step    = 10.0;   // ns, while sample is high
  localparam real hold_step    = 100.0;  // ns, while sample is low
  localparam real level_step   = 10.0;   // ns, along the edges of the levels
  localparam real ramp_step    = 500.0;  // ns
  localparam real ramp_margin  = 8 * lsb;

  // Levels of benches/levels.sp
  localparam int  level_count  = 8;
  localparam real level_start  = 10e3;   // ns, first edge
  localparam real level_length = 50e3;   // ns
  localparam real level_edge   = 1e3;    // ns
  localparam real read_from    = 34e3;   // ns after the edge
  localparam real read_to      = 50e3;   // ns after the edge
  real levels [level_count] = '{0.157, -0.157, 0.471, -0.471, 0.786, -0.786, 1.1, -1.1};

  // Macro pins
  real vinp = vcm;
  real vinn = vcm;
  logic clk = 1'b0;
  logic rst_n;
  logic [3:0] quiet_exp;
  logic [9:0] code;
  logic valid, awake, hi, lo, sample, cmp_clk;
  logic [8:0] dp, dn;

  eggwake_macro_model macro (
    .vinp      (vinp),
    .vinn      (vinn),
    .clk       (clk),
    .rst_n     (rst_n),
    .quiet_exp (quiet_exp),
    .code      (code),
    .valid     (valid),
    .awake     (awake),
    .hi        (hi),
    .lo        (lo),
    .sample    (sample),
    .cmp_clk   (cmp_clk),
    .dp        (dp),
    .dn        (dn)
  );

  // Options
  string mode, codes_name;
  int points, cycles, hits, quiet_setting;
  real amplitude_dbfs;
  int codes_file;
  logic configured = 1'b0;

  // Delivered codes
  real sampled_at = -1.0;     // ns, last opening of the sampler
  real valid_at = -1.0;       // ns, last rising edge of valid
  int delivered = 0;
  int written = 0;
  real last_written_sample = -1.0;

  // Differential input
  real vd = 0.0;

  task automatic apply(input real differential);
    vd = differential;
    vinp = vcm + differential / 2;
    vinn = vcm - differential / 2;
  endtask

  task automatic write_code(input int value);
    $fdisplay(codes_file, "%0d", value);
    written++;
  endtask

  // Read a numeric option, or take its default
  function automatic real option(input string name, input real fallback);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "model_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int whole_option(input string name, input int fallback);
    real value = option(name, fallback);
    if (value != $floor(value)) $fatal(1, "model_tb: +%s must be a whole number", name);
    return int'(value);
  endfunction

  // Clock, first rising edge at 0.5 us
  always begin
    #(clock_period / 2) clk = 1'b1;
    #(clock_period / 2) clk = 1'b0;
  end

  // Read options and hold reset
  initial begin
    rst_n = 1'b0;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=sine|ramp|levels");
    if (mode != "sine" && mode != "ramp" && mode != "levels") $fatal(1, "model_tb: unknown mode %s", mode);
    if (!$value$plusargs("codes=%s", codes_name)) $fatal(1, "model_tb: no +codes=FILE");
    points = whole_option("points", 1024);
    cycles = whole_option("bins", 511);
    hits = whole_option("hits", 16);
    amplitude_dbfs = option("amplitude_dbfs", -0.5);
    quiet_setting = whole_option("quiet_exp", mode == "levels" ? 1 : 15);
    if (points < 16) $fatal(1, "model_tb: +points must be at least 16");
    if (cycles < 1 || 2 * cycles >= points) $fatal(1, "model_tb: +bins must lie in 1 to points/2 - 1");
    if (hits < 1) $fatal(1, "model_tb: +hits must be at least 1");
    if (quiet_setting < 0 || quiet_setting > 15) $fatal(1, "model_tb: +quiet_exp must lie in 0 to 15");
    quiet_exp = 4'(quiet_setting);

    codes_file = $fopen(codes_name, "w");
    if (codes_file == 0) $fatal(1, "model_tb: cannot write %s", codes_name);
    $display("model_tb: mode %s, codes to %s, quiet_exp %0d", mode, codes_name, quiet_setting);
    configured = 1'b1;

    #(release_time) rst_n = 1'b1;
  end

  // Check every output after reset
  // The outputs are packed first, because this Icarus reports any concatenation
  // as unknown inside $isunknown.
  logic [33:0] outputs;
  assign outputs = {code, valid, awake, hi, lo, sample, cmp_clk, dp, dn};

  always @(negedge clk) begin
    if (rst_n === 1'b1 && $isunknown(outputs))
      $fatal(1, "model_tb: unknown output at %0.1f us: code %b valid %b awake %b hi %b lo %b sample %b cmp_clk %b dp %b dn %b",
             $realtime / 1e3, code, valid, awake, hi, lo, sample, cmp_clk, dp, dn);
  end

  // Time the sampler and valid
  always @(negedge sample) sampled_at = $realtime;
  always @(posedge valid) valid_at = $realtime;

  // Count deliveries, read half a cycle after valid rises
  event delivery;
  always @(negedge clk) begin
    if (rst_n === 1'b1 && valid === 1'b1) begin
      delivered++;
      -> delivery;
    end
  end

  // Coherent sine
  initial begin
    real amplitude, frequency, period_end, step;
    wait (configured);
    if (mode == "sine") begin
      amplitude = full_scale * 10 ** (amplitude_dbfs / 20);
      frequency = cycles / (points * conversion);
      $display("model_tb: sine of %0d cycles over %0d conversions, %.2f Hz, %.4f V peak", cycles, points,
               frequency * 1e9, amplitude);
      fork
        begin
          #(sine_start);
          forever begin
            step = sample === 1'b1 ? sine_step : hold_step;
            apply(amplitude * $sin(2.0 * 3.141592653589793 * frequency * ($realtime + step / 2 - sine_start)));
            #(step);
          end
        end
        begin
          while (written < points) begin
            @(delivery);
            if (delivered > settle_codes) begin
              if (written > 0 && sampled_at - last_written_sample != conversion)
                $fatal(1, "model_tb: samples %0.3f us apart at %0.1f us, the macro slept or skipped",
                       (sampled_at - last_written_sample) / 1e3, $realtime / 1e3);
              last_written_sample = sampled_at;
              write_code(code);
              if (written % 256 == 0) $display("model_tb: %0d of %0d codes", written, points);
            end
          end
          $fclose(codes_file);
          $display("model_tb: wrote %0d codes, first sample at %0.1f us", written,
                   (last_written_sample - (points - 1) * conversion) / 1e3);
          $finish;
        end
        begin
          period_end = sine_start + (points + settle_codes + 8) * conversion + 100e3;
          #(period_end);
          $fatal(1, "model_tb: %0d of %0d codes by %0.1f us", written, points, period_end / 1e3);
        end
      join
    end
  end

  // Slow ramp for the code histogram
  initial begin
    real start_level, end_level, slope, ramp_begin, ramp_end;
    int expected;
    wait (configured);
    if (mode == "ramp") begin
      start_level = -(full_scale + ramp_margin);
      end_level = full_scale + ramp_margin;
      slope = lsb / (hits * conversion);
      expected = int'((end_level - start_level) / (slope * conversion));
      apply(start_level);
      $display("model_tb: ramp from %.4f to %.4f V, %0d conversions a code, about %0d codes",
               start_level, end_level, hits, expected);

      // Wake on the held start level and let the array settle
      while (delivered < settle_codes) begin
        @(delivery);
        if ($realtime > release_time + (settle_codes + 8) * conversion + 100e3)
          $fatal(1, "model_tb: the macro did not wake on %.4f V", start_level);
      end
      ramp_begin = $realtime;
      ramp_end = ramp_begin + (end_level - start_level) / slope;

      fork
        begin
          while ($realtime < ramp_end) begin
            #(ramp_step);
            apply(start_level + slope * ($realtime - ramp_begin));
          end
          apply(end_level);
        end
        begin
          forever begin
            @(delivery);
            if (sampled_at > ramp_end) break;
            if (sampled_at >= ramp_begin) begin
              if (written > 0 && sampled_at - last_written_sample != conversion)
                $fatal(1, "model_tb: samples %0.3f us apart at %0.1f us, the macro slept or skipped",
                       (sampled_at - last_written_sample) / 1e3, $realtime / 1e3);
              last_written_sample = sampled_at;
              write_code(code);
              if (written % 2048 == 0) $display("model_tb: %0d of about %0d codes", written, expected);
            end
          end
        end
        begin
          #(ramp_end + 100e3 - $realtime);
          $fatal(1, "model_tb: the ramp's last code did not come");
        end
      join_any
      $fclose(codes_file);
      $display("model_tb: wrote %0d codes", written);
      $finish;
    end
  end

  // DC levels
  int level_code [level_count];

  always @(delivery) begin : read_levels
    real edge_time;
    if (mode == "levels") begin
      for (int i = 0; i < level_count; i++) begin
        edge_time = level_start + i * level_length;
        if (valid_at >= edge_time + read_from && valid_at < edge_time + read_to)
          level_code[i] = code;
      end
    end
  end

  initial begin : levels_mode
    real edge_time, slope;
    int missing;
    wait (configured);
    if (mode == "levels") begin
      for (int i = 0; i < level_count; i++) level_code[i] = -1;
      $display("model_tb: %0d levels of %0.0f us from %0.0f us", level_count, level_length / 1e3,
               level_start / 1e3);

      // Step through the levels with 1 us edges
      #(level_start);
      for (int i = 0; i < level_count; i++) begin
        edge_time = $realtime;
        slope = (levels[i] - vd) / level_edge;
        while ($realtime < edge_time + level_edge - level_step / 2) begin
          #(level_step);
          apply(vd + slope * level_step);
        end
        apply(levels[i]);
        #(edge_time + level_length - $realtime);
      end

      // Write the last code of each read window
      #(clock_period);
      missing = 0;
      for (int i = 0; i < level_count; i++) begin
        if (level_code[i] < 0) begin
          $display("model_tb: no valid code at level %0d (%.3f V)", i, levels[i]);
          missing++;
        end else begin
          $display("model_tb: level %0d (%.3f V): code %0d, ideal %0d", i, levels[i], level_code[i],
                   $floor(levels[i] / lsb) + 512);
          write_code(level_code[i]);
        end
      end
      $fclose(codes_file);
      if (missing > 0) $fatal(1, "model_tb: %0d levels without a code", missing);
      $display("model_tb: wrote %0d codes", written);
      $finish;
    end
  end

endmodule
