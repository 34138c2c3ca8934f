// Controller testbench around the macro model

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 1000.0;
  localparam real LSB = 2.0 * 1.2 / 1024.0;
  localparam real COMMON = 0.6;
  // Rest level, 0.43 LSB above zero to stay off a code edge
  localparam real ZERO = 0.001;
  localparam real STEP = 10.0;
  localparam real PHASE = 0.001;
  localparam int PRINTED = 200;

  // Suite and its parameter file
  string suite, params;

  // Macro pins
  real vinp = COMMON, vinn = COMMON;
  logic clk = 1'b0, rst_n;
  logic [3:0] quiet_exp = 4'd2;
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

  // Free-running clock
  // Every edge is 1 ps late, so that none shares a time step with the model's
  // fixed-step detector. A flag edge on a clock edge leaves the quiet reference
  // ambiguous, and is counted as a failure below.
  initial begin
    #(PHASE);
    forever #(PERIOD / 2) clk = ~clk;
  end

  // Failure count
  int failures = 0;
  bit armed = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINTED)
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    else if (failures == PRINTED + 1)
      $display("FAIL at %0.3f us: further failures are counted but not printed", $realtime / 1000.0);
  endtask

  function automatic bit near(input real a, input real b);
    return a - b < 0.01 && b - a < 0.01;
  endfunction

  function automatic int ideal_code(input real v);
    int result;
    result = $rtoi($floor(v / LSB)) + 512;
    if (result < 0) result = 0;
    if (result > 1023) result = 1023;
    return result;
  endfunction

  function automatic real cycles(input real span);
    return span / PERIOD;
  endfunction

  // Differential input
  localparam int HELD = 0, RAMP = 1, SINE = 2;
  int shape = HELD;
  real vd = ZERO;
  real level_time = 0.0;
  real shape_start, ramp_from, ramp_to, ramp_rate, sine_amplitude, sine_frequency;

  always @(vd) begin
    vinp = COMMON + vd / 2.0;
    vinn = COMMON - vd / 2.0;
  end

  task automatic hold_level(input real level);
    shape = HELD;
    vd = level;
    level_time = $realtime;
  endtask

  // Start a ramp from the present level, rate in V/s
  task automatic start_ramp(input real to, input real rate);
    ramp_from = vd;
    ramp_to = to;
    ramp_rate = to > vd ? rate : -rate;
    shape_start = $realtime;
    shape = RAMP;
  endtask

  task automatic start_sine(input real amplitude, input real frequency);
    sine_amplitude = amplitude;
    sine_frequency = frequency;
    shape_start = $realtime;
    shape = SINE;
  endtask

  // Step the moving input every 10 ns, on the 5 ns grid to stay off clock edges
  always begin
    real now, value, offset;
    wait (shape != HELD);
    offset = STEP / 2.0 - ($realtime - STEP * $floor($realtime / STEP));
    #(offset < 0.0 ? offset + STEP : offset);
    while (shape != HELD) begin
      now = $realtime;
      if (shape == RAMP) begin
        value = ramp_from + ramp_rate * (now - shape_start) * 1e-9;
        if ((ramp_rate > 0.0 && value >= ramp_to) || (ramp_rate < 0.0 && value <= ramp_to)) begin
          vd = ramp_to;
          shape = HELD;
          level_time = now;
        end else
          vd = value;
      end else
        vd = sine_amplitude * $sin(2.0 * 3.14159265358979 * sine_frequency * (now - shape_start) * 1e-9);
      if (shape != HELD)
        #(STEP);
    end
  end

  // Reference synchroniser of the window flags
  // flag_count holds, for each rising clock edge, the number of edges so far that
  // closed a cycle with the synchronised flag high, so a conversion's quiet test is
  // a difference of two entries.
  logic sync_meta = 1'b0, sync_flag = 1'b0;
  int flag_count [0:63];
  real last_rise = -1.0, last_flag_edge = -1.0, flag_rise_time = -1.0, release_time = -1.0;
  bit flag_high = 1'b0;

  initial
    foreach (flag_count[k]) flag_count[k] = 0;

  always @(negedge rst_n) begin
    sync_meta = 1'b0;
    sync_flag = 1'b0;
  end

  always @(hi or lo) begin
    last_flag_edge = $realtime;
    if (armed && rst_n === 1'b1 && last_rise == $realtime)
      fail("a flag edge coincides with a rising clock edge, so the quiet reference is ambiguous");
    if ((hi | lo) === 1'b1 && !flag_high)
      flag_rise_time = $realtime;
    flag_high = (hi | lo) === 1'b1;
  end

  always @(posedge rst_n)
    release_time = $realtime;

  // Count rising clock edges after one time, up to and including another
  function automatic int clock_edges(input real from, input real to);
    return $rtoi($floor((to - PHASE - PERIOD / 2) / PERIOD + 1e-5))
           - $rtoi($floor((from - PHASE - PERIOD / 2) / PERIOD + 1e-5));
  endfunction

  // Conversion monitor
  bit in_conversion = 1'b0, wake_pending = 1'b0;
  real conv_start = 0.0, previous_start = -1.0, awake_time = 0.0, valid_rise = 0.0;
  real conv_vd;
  bit conv_moving, conv_settled, code_seen;
  int cmp_pulses, valid_pulses, conv_code;
  int quiet_run = 0, last_sleep_run = -1, code_run = 0, longest_code_run = 0;
  int conversions = 0, valid_count = 0, exact_checks = 0, tracking_checks = 0;
  int wakes = 0, sleeps = 0, flag_rises = 0;
  int finished_flags = 0;
  bit finished_code_quiet = 1'b0;

  always @(posedge clk) begin
    int index;
    index = $rtoi($floor(($realtime - PHASE) / PERIOD));
    flag_count[index % 64] = flag_count[(index + 63) % 64] + (sync_flag === 1'b1 ? 1 : 0);
    last_rise = $realtime;
    if (armed && rst_n === 1'b1 && last_flag_edge == $realtime)
      fail("a flag edge coincides with a rising clock edge, so the quiet reference is ambiguous");
    if (rst_n === 1'b1) begin
      sync_flag = sync_meta;
      sync_meta = hi | lo;
    end

    // Catch a conversion that stopped
    if (in_conversion && $realtime > conv_start + 16.5 * PERIOD) begin
      fail($sformatf("the conversion opened at %0.3f us never finished",
                     conv_start / 1000.0));
      in_conversion = 1'b0;
      quiet_run = 0;
    end
  end

  always @(posedge hi or posedge lo)
    if (hi === 1'b1 || lo === 1'b1)
      flag_rises++;

  // Close a conversion and keep the quiet count
  task automatic finish_conversion(input bit slept);
    int expected, first, flags, required;
    bit calm, code_quiet, quiet;

    in_conversion = 1'b0;
    conversions++;
    if (valid_pulses != 1)
      fail($sformatf("valid pulsed %0d times in the conversion opened at %0.3f us, expected once",
                     valid_pulses, conv_start / 1000.0));

    // Compare the code with the ideal one
    if (code_seen) begin
      expected = ideal_code(conv_vd);
      if (conv_settled) begin
        exact_checks++;
        if (conv_code != expected)
          fail($sformatf("code %0d for %0.4f mV held, expected %0d", conv_code, conv_vd * 1e3, expected));
      end else if (conv_moving) begin
        // A moving input is stepped every 10 ns and lags through the source
        // resistance, so allow one code either side.
        tracking_checks++;
        if (conv_code > expected + 1 || conv_code < expected - 1)
          fail($sformatf("code %0d for %0.4f mV moving, expected %0d +- 1",
                         conv_code, conv_vd * 1e3, expected));
      end
    end

    // Count the synchronised flag over cycles 0 to 15
    first = $rtoi($floor((conv_start - PHASE) / PERIOD + 0.5)) - 1;
    flags = flag_count[(first + 15) % 64] - flag_count[(first + 63) % 64];
    calm = flags == 0;
    code_quiet = code_seen && conv_code >= 492 && conv_code <= 532;
    quiet = calm && code_quiet;
    finished_flags = flags;
    finished_code_quiet = code_quiet;
    code_run = code_quiet ? code_run + 1 : 0;
    if (code_run > longest_code_run)
      longest_code_run = code_run;

    required = 1 << quiet_exp;
    quiet_run = quiet ? quiet_run + 1 : 0;
    if (slept) begin
      last_sleep_run = quiet_run;
      if (!quiet)
        fail($sformatf("awake fell after a conversion that was not quiet (flag high in %0d cycles, code %0d)",
                       flags, conv_code));
      else if (quiet_run != required)
        fail($sformatf("awake fell after %0d quiet conversions, expected %0d (quiet_exp %0d)",
                       quiet_run, required, quiet_exp));
      quiet_run = 0;
    end else if (quiet_run == required)
      fail($sformatf("awake stayed high after %0d quiet conversions (quiet_exp %0d)", quiet_run, quiet_exp));
  endtask

  always @(negedge rst_n) begin
    in_conversion = 1'b0;
    wake_pending = 1'b0;
    previous_start = -1.0;
    quiet_run = 0;
    code_run = 0;
  end

  // Check the synchroniser's latency at every wake
  // The flag reaches the gate's enable after two rising clock edges, so the
  // first gated edge, which raises awake, is the third. A wake that follows
  // reset counts from the release instead, because the flops start from zero.
  always @(posedge awake)
    if (armed && rst_n === 1'b1 && awake === 1'b1) begin
      real cause;
      int edges;
      string source;
      wakes++;
      awake_time = $realtime;
      wake_pending = 1'b1;
      if (clk !== 1'b1 || !near($realtime - PHASE - PERIOD * $floor(($realtime - PHASE) / PERIOD), PERIOD / 2))
        fail("awake rose off a rising clock edge");
      cause = flag_rise_time > release_time ? flag_rise_time : release_time;
      source = flag_rise_time > release_time ? "flag rise" : "reset release";
      edges = clock_edges(cause, $realtime);
      if (edges != 3)
        fail($sformatf("awake rose on rising clock edge %0d after the %s at %0.3f us, expected 3 (two-flop synchroniser)",
                       edges, source, cause / 1000.0));
    end

  // Open a conversion on the falling edge of cycle 1
  always @(negedge sample)
    if (armed && rst_n === 1'b1 && sample === 1'b0) begin
      if (in_conversion)
        finish_conversion(1'b0);
      if (clk !== 1'b0 || !near($realtime - PHASE, PERIOD * $floor(($realtime - PHASE) / PERIOD + 0.5)))
        fail("sample opened off a falling clock edge");
      if (awake !== 1'b1)
        fail("sample opened while asleep");
      if (wake_pending) begin
        if (!near($realtime - awake_time, PERIOD / 2))
          fail($sformatf("sample opened %0.3f cycles after wake, expected 0.5 (falling edge of cycle 1)",
                         cycles($realtime - awake_time)));
      end else if (previous_start >= 0.0 && !near($realtime - previous_start, 16 * PERIOD))
        fail($sformatf("sample opened %0.3f cycles after the previous conversion's, expected 16",
                       cycles($realtime - previous_start)));
      wake_pending = 1'b0;
      previous_start = $realtime;
      conv_start = $realtime;
      in_conversion = 1'b1;
      cmp_pulses = 0;
      valid_pulses = 0;
      code_seen = 1'b0;
      conv_vd = vd;
      conv_moving = shape != HELD;
      conv_settled = shape == HELD && $realtime - level_time >= 3 * PERIOD;
    end

  always @(posedge cmp_clk)
    if (armed && rst_n === 1'b1 && cmp_clk === 1'b1) begin
      if (sample !== 1'b0)
        fail("cmp_clk pulsed while sample was high");
      if (!in_conversion)
        fail("cmp_clk pulsed outside a conversion");
      else begin
        cmp_pulses++;
        if (cmp_pulses == 1 && !near($realtime - conv_start, PERIOD / 2))
          fail($sformatf("first decision %0.3f cycles after sample opened, expected 0.5",
                         cycles($realtime - conv_start)));
      end
    end

  always @(posedge valid)
    if (armed && rst_n === 1'b1 && valid === 1'b1) begin
      valid_rise = $realtime;
      valid_count++;
      if (!in_conversion)
        fail("valid pulsed outside a conversion");
      else begin
        valid_pulses++;
        if (valid_pulses == 1) begin
          if (!near($realtime - conv_start, 10.5 * PERIOD))
            fail($sformatf("valid rose %0.3f cycles after sample opened, expected 10.5 (cycle 12)",
                           cycles($realtime - conv_start)));
          if (cmp_pulses != 10)
            fail($sformatf("%0d decisions before valid, expected 10", cmp_pulses));
        end
      end

      // Read the code once the edge has settled
      #1;
      if (in_conversion && valid_pulses == 1) begin
        conv_code = code;
        code_seen = 1'b1;
      end
    end

  always @(negedge valid)
    if (armed && rst_n === 1'b1 && valid === 1'b0 && !near($realtime - valid_rise, PERIOD))
      fail($sformatf("valid was high for %0.3f cycles, expected 1", cycles($realtime - valid_rise)));

  always @(posedge sample)
    if (armed && rst_n === 1'b1 && sample === 1'b1 && in_conversion) begin
      if (!near($realtime - conv_start, 11.5 * PERIOD))
        fail($sformatf("sample closed %0.3f cycles after it opened, expected 11.5 (start of cycle 13)",
                       cycles($realtime - conv_start)));
      if (dp !== 9'd0 || dn !== 9'd0)
        fail($sformatf("plates not at vss when sample closed (dp %h, dn %h)", dp, dn));
    end

  // Sleep at the end of cycle 15
  always @(negedge awake)
    if (armed && rst_n === 1'b1 && awake === 1'b0) begin
      real fall;
      fall = $realtime;
      sleeps++;
      #1;
      if (!in_conversion)
        fail("awake fell outside a conversion");
      else begin
        if (!near(fall - conv_start, 14.5 * PERIOD))
          fail($sformatf("awake fell %0.3f cycles after sample opened, expected 14.5 (end of cycle 15)",
                         cycles(fall - conv_start)));
        finish_conversion(1'b1);
      end
    end

  // Sleep state, reset state and unknown outputs
  // Each is confirmed 1 ps after it appears, so that zero-time races don't count.
  wire asleep_wrong = armed && rst_n === 1'b1 && awake === 1'b0
                      && (valid !== 1'b0 || sample !== 1'b1 || cmp_clk !== 1'b0 || dp !== 9'd0 || dn !== 9'd0);
  wire reset_wrong = armed && rst_n === 1'b0
                     && (sample !== 1'b1 || cmp_clk !== 1'b0 || dp !== 9'd0 || dn !== 9'd0
                         || code !== 10'd0 || valid !== 1'b0 || awake !== 1'b0);
  wire unknown = armed && (^{code, valid, awake, hi, lo, sample, cmp_clk, dp, dn}) === 1'bx;

  always @(posedge asleep_wrong) begin
    #0.001;
    if (asleep_wrong)
      fail($sformatf("asleep with valid %b, sample %b, cmp_clk %b, dp %h, dn %h", valid, sample, cmp_clk, dp, dn));
  end

  always @(posedge reset_wrong) begin
    #1;
    if (reset_wrong)
      fail($sformatf("in reset with sample %b, cmp_clk %b, dp %h, dn %h, code %0d, valid %b, awake %b",
                     sample, cmp_clk, dp, dn, code, valid, awake));
  end

  always @(posedge unknown) begin
    #0.001;
    if (unknown)
      fail($sformatf("unknown output: code %b valid %b awake %b hi %b lo %b sample %b cmp_clk %b dp %b dn %b",
                     code, valid, awake, hi, lo, sample, cmp_clk, dp, dn));
  end

  // Waits with a time limit
  task automatic wait_awake(input logic level, input real limit, output bit reached);
    real deadline;
    deadline = $realtime + limit;
    while (awake !== level && $realtime < deadline)
      #(PERIOD / 4);
    reached = awake === level;
  endtask

  task automatic wait_valids(input int count);
    int target;
    real deadline;
    target = valid_count + count;
    deadline = $realtime + (count + 1) * 16 * PERIOD;
    while (valid_count < target && $realtime < deadline)
      #(PERIOD / 4);
    if (valid_count < target)
      fail($sformatf("%0d of %0d codes came within %0d conversion times", count - (target - valid_count),
                     count, count + 1));
    // Step off the clock edge
    #(PERIOD / 4);
  endtask

  task automatic wait_flags_low(input real limit);
    real deadline;
    deadline = $realtime + limit;
    while ((hi !== 1'b0 || lo !== 1'b0) && $realtime < deadline)
      #(STEP);
    if (hi !== 1'b0 || lo !== 1'b0)
      fail($sformatf("a flag stayed high for %0.1f us after the input returned inside the window", limit / 1000.0));
  endtask

  // Wait for sleep, with a limit of the quiet count plus some conversions
  task automatic wait_sleep(input string what, input int extra);
    real limit, deadline;
    int reported;
    limit = ((1 << quiet_exp) + extra) * 16 * PERIOD + 200e3;
    deadline = $realtime + limit;
    reported = conversions;
    while (awake !== 1'b0 && $realtime < deadline) begin
      #(PERIOD);
      if (conversions - reported >= 4096) begin
        $display("logic_tb:   %0d conversions so far", conversions);
        reported = conversions;
      end
    end
    if (awake !== 1'b0)
      fail($sformatf("%s: still awake %0.1f us after the input returned inside the window", what, limit / 1000.0));
    else
      #(PERIOD / 4);
  endtask

  // Wake the macro with a held level
  task automatic wake(input real level, input string what);
    bit reached;
    real start;
    start = $realtime;
    hold_level(level);
    wait_awake(1'b1, 200e3, reached);
    if (!reached)
      fail($sformatf("%s: no wake within 200 us of a %0.1f mV step", what, level * 1e3));
    else
      $display("logic_tb:   awake %0.2f us after a %0.1f mV step, %0.2f us after the flag rose",
               (awake_time - start) / 1000.0, level * 1e3, (awake_time - flag_rise_time) / 1000.0);
  endtask

  task automatic reset_pulse;
    #(0.3 * PERIOD);
    rst_n = 1'b0;
    #(4.4 * PERIOD);
    rst_n = 1'b1;
    #(PERIOD);
  endtask

  // Cases
  task automatic inside_window;
    int count_before;
    $display("logic_tb: inputs inside the window keep the macro asleep");
    count_before = wakes;
    hold_level(0.015);
    #(100 * PERIOD);
    hold_level(-0.015);
    #(100 * PERIOD);
    hold_level(ZERO);
    #(20.25 * PERIOD);
    if (wakes != count_before || awake !== 1'b0)
      fail("the macro woke for a level of 15 mV");
  endtask

  task automatic window_exit(input real sign, input bit all_levels);
    real levels [0:5];
    int checks, count;
    checks = exact_checks;

    // Keep every level off a code edge (0.3 V is exactly 128 LSB)
    levels = '{0.06, 0.31, 0.7, 1.1, 1.19, 1.3};
    count = all_levels ? 6 : 2;
    quiet_exp = 4'd2;
    $display("logic_tb: window exit at %0.0f mV, held levels", sign * 60.0);
    wake(sign * 0.06, "window exit");
    if (sign > 0 && hi !== 1'b1 || sign < 0 && lo !== 1'b1)
      fail("the flag of the input's sign is low at wake");
    wait_valids(1);
    for (int k = 0; k < count; k++) begin
      hold_level(sign * levels[all_levels ? k : 3 * k]);
      wait_valids(3);
      $display("logic_tb:   %8.1f mV: code %4d, ideal %4d", vd * 1e3, conv_code, ideal_code(vd));
    end
    hold_level(ZERO);
    wait_sleep("window exit", 8);
    if (exact_checks - checks < 2 * count)
      fail($sformatf("only %0d held codes were checked, expected %0d", exact_checks - checks, 2 * count));
    $display("logic_tb:   asleep again after %0d quiet conversions", last_sleep_run);
  endtask

  // Detector rows from a parameter file of its own
  // The runner passes one parameter file to each suite, so a case that needs
  // another detector finds its file next to that one and writes the detector
  // rows into the running model. The arrays, drawn at time 0, stay as loaded.
  localparam int DETECTOR_ROWS = 4;
  string detector_row [DETECTOR_ROWS] = '{"trip", "hysteresis", "detector_tau", "detector_delay"};
  real detector_value [DETECTOR_ROWS];

  task automatic read_detector(input string name, output bit ok);
    string folder, path, line, row;
    real value;
    int file, count;
    int seen [DETECTOR_ROWS];

    // Look beside the suite's own file
    folder = ".";
    for (int i = params.len() - 1; i >= 0; i--)
      if (params[i] == "/") begin
        folder = params.substr(0, i - 1);
        break;
      end
    path = {folder, "/", name};
    ok = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open %s", path));
      return;
    end

    // Take each detector row once
    foreach (seen[k]) seen[k] = 0;
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0)
        break;
      count = $sscanf(line, "%s %f", row, value);
      for (int k = 0; k < DETECTOR_ROWS; k++)
        if (count == 2 && row == detector_row[k]) begin
          detector_value[k] = value;
          seen[k]++;
        end
    end
    $fclose(file);
    ok = 1'b1;
    for (int k = 0; k < DETECTOR_ROWS; k++)
      if (seen[k] != 1) begin
        fail($sformatf("%s holds %0d lines of %s, expected one", path, seen[k], detector_row[k]));
        ok = 1'b0;
      end
  endtask

  task automatic set_detector(input real trip, input real hysteresis, input real tau, input real delay);
    macro.analog.trip = trip;
    macro.analog.hysteresis = hysteresis;
    macro.analog.detector_tau = tau;
    macro.analog.detector_delay = delay;
  endtask

  // Edges of the quiet code window, 512 +- 20, quiet_exp 2
  // Each side holds the first code outside the window for six conversions, and
  // the macro must stay awake, then the last code inside, and the macro must
  // sleep after exactly four. The detector rows come from logic_wide_window.params,
  // whose trip of 0.3 V keeps both flags low at these levels of about 47 mV.
  task automatic window_edges;
    real trip, hysteresis, tau, delay;
    real level;
    int codes [0:1][0:1];
    int code_value, valids, rises, sleeps_before;
    bit ok;

    $display("logic_tb: edges of the quiet code window, quiet_exp 2");
    read_detector("logic_wide_window.params", ok);
    if (!ok) begin
      fail("the window edges were not tested");
      return;
    end
    trip = macro.analog.trip;
    hysteresis = macro.analog.hysteresis;
    tau = macro.analog.detector_tau;
    delay = macro.analog.detector_delay;
    set_detector(detector_value[0], detector_value[1], detector_value[2], detector_value[3]);
    $display("logic_tb:   detector trip %0.1f mV for this case", detector_value[0] * 1e3);
    quiet_exp = 4'd2;
    codes = '{'{491, 492}, '{533, 532}};

    for (int side = 0; side < 2; side++) begin
      wake((side == 0 ? -1.0 : 1.0) * (detector_value[0] + 0.05), "window edge");
      for (int k = 0; k < 2; k++) begin
        // Hold the middle of the code
        code_value = codes[side][k];
        level = (code_value - 512 + 0.5) * LSB;
        if (ideal_code(level) != code_value)
          fail($sformatf("%0.4f mV lies in code %0d, not %0d", level * 1e3, ideal_code(level), code_value));
        hold_level(level);
        valids = valid_count;
        sleeps_before = sleeps;
        if (k == 0) begin
          // Let the wake's flag fall before counting flag rises
          wait_flags_low(20 * PERIOD);
          rises = flag_rises;
          wait_valids(6);
          if (awake !== 1'b1 || sleeps != sleeps_before)
            fail($sformatf("the macro slept at held code %0d, outside the window", code_value));
          $display("logic_tb:   %8.2f mV: code %4d, awake after %0d conversions", level * 1e3, conv_code,
                   valid_count - valids);
        end else begin
          wait_sleep($sformatf("held code %0d", code_value), 4);
          if (awake === 1'b0 && (valid_count - valids != 4 || last_sleep_run != 4))
            fail($sformatf("the macro slept after %0d codes at held code %0d (quiet run %0d), expected 4",
                           valid_count - valids, code_value, last_sleep_run));
          $display("logic_tb:   %8.2f mV: code %4d, asleep after %0d conversions", level * 1e3, conv_code,
                   valid_count - valids);
        end
        if (valid_count > valids && conv_code != code_value)
          fail($sformatf("code %0d at %0.4f mV, expected %0d", conv_code, level * 1e3, code_value));
      end
      if (flag_rises != rises || hi !== 1'b0 || lo !== 1'b0)
        fail("a flag rose at the window's edge codes, so the case does not test the code window");
    end

    // Restore the suite's detector at rest
    hold_level(ZERO);
    if (awake === 1'b1)
      wait_sleep("window edge", 8);
    #(20 * PERIOD);
    set_detector(trip, hysteresis, tau, delay);
  endtask

  task automatic quiet_count(input int exponent);
    $display("logic_tb: quiet count, quiet_exp %0d", exponent);
    quiet_exp = 4'(exponent);
    wake(0.06, "quiet count");
    wait_valids(2);
    hold_level(ZERO);
    wait_sleep("quiet count", 8);
    $display("logic_tb:   awake fell after %0d quiet conversions, expected %0d", last_sleep_run, 1 << exponent);
  endtask

  // A flag pulse inside the count must restart it
  task automatic interrupted_count;
    int rises;
    $display("logic_tb: quiet count restarted by a flag pulse, quiet_exp 4");
    quiet_exp = 4'd4;
    wake(0.06, "restarted count");
    wait_valids(2);
    hold_level(ZERO);
    wait_valids(8);
    if (awake !== 1'b1)
      fail("asleep before the flag pulse");
    rises = flag_rises;
    hold_level(0.06);
    #(30 * PERIOD);
    hold_level(ZERO);
    if (flag_rises == rises)
      fail("the 30 us pulse of 60 mV raised no flag, so the case does not test a restart");
    wait_sleep("restarted count", 12);
    $display("logic_tb:   awake fell after %0d quiet conversions, expected 16", last_sleep_run);
  endtask

  // About 45 mV of the ramp gives quiet codes with both flags low, which takes
  // 0.75 ms at 60 V/s, inside the 1.02 ms of 64 quiet conversions.
  task automatic slow_crossings;
    int count_before;
    $display("logic_tb: slow zero crossings at 60 V/s, quiet_exp 6");
    quiet_exp = 4'd6;
    wake(0.06, "slow crossings");
    wait_valids(2);
    count_before = sleeps;

    // Ramp down through the window and out
    start_ramp(-0.06, 60.0);
    wait (shape == HELD);
    wait_valids(3);
    if (lo !== 1'b1)
      fail("lo is not high after the ramp down to -60 mV");

    // Ramp back up
    start_ramp(0.06, 60.0);
    wait (shape == HELD);
    wait_valids(3);
    if (hi !== 1'b1)
      fail("hi is not high after the ramp up to 60 mV");
    if (sleeps != count_before || awake !== 1'b1)
      fail("the macro slept during a slow zero crossing");
    $display("logic_tb:   awake through both crossings, %0d moving codes checked", tracking_checks);
    hold_level(ZERO);
    wait_sleep("slow crossings", 8);
    $display("logic_tb:   awake fell after %0d quiet conversions, expected 64", last_sleep_run);
  endtask

  // Flag falls a few cycles into a conversion, quiet_exp 0
  task automatic exit_mid_conversion;
    real release_delay, fall, target;
    int cycle, valids;
    $display("logic_tb: window exit that ends mid-conversion, quiet_exp 0");
    quiet_exp = 4'd0;

    // Measure the flag's release delay with the same history
    wake(0.06, "mid-conversion exit");
    #(200 * PERIOD);
    hold_level(ZERO);
    wait_flags_low(200e3);
    release_delay = $realtime - level_time;
    wait_sleep("mid-conversion calibration", 8);

    // Time the return so that hi falls in cycle 4
    wake(0.06, "mid-conversion exit");
    #(200 * PERIOD);
    target = conv_start + 3.2 * PERIOD;
    while (target - release_delay < $realtime + PERIOD)
      target = target + 16 * PERIOD;
    #(target - release_delay - $realtime);
    hold_level(ZERO);
    wait_flags_low(200e3);
    fall = $realtime;
    valids = valid_count;
    cycle = $rtoi($floor((fall - conv_start) / PERIOD + 0.5)) + 1;
    $display("logic_tb:   hi fell in cycle %0d of the conversion opened at %0.3f us", cycle, conv_start / 1000.0);
    if (!in_conversion || cycle < 2 || cycle > 9)
      fail($sformatf("hi fell in cycle %0d, not a few cycles into a conversion", cycle));
    wait_sleep("mid-conversion exit", 4);
    if (valid_count - valids != 2)
      fail($sformatf("%0d codes between the flag's fall and sleep, expected 2", valid_count - valids));
    $display("logic_tb:   %0d codes after the flag fell, then asleep after %0d quiet conversion",
             valid_count - valids, last_sleep_run);
  endtask

  // Flag high before the sample opens, quiet_exp 1
  // The step leaves the window in cycle 14 of the conversion ahead and returns
  // 1.4 cycles before the sample opens, so the code is 512 but the synchronised
  // flag is high in cycles 0 and 1. That conversion must restart the count, and
  // the macro must sleep only after the two that follow.
  task automatic flag_before_sample;
    real opened;
    int base, sleeps_before;
    $display("logic_tb: flag high before the sample opens, quiet_exp 1");
    quiet_exp = 4'd1;
    wake(0.06, "flag before sample");
    wait_valids(1);

    // Return inside the window as a conversion opens
    wait (sample === 1'b1);
    wait (sample === 1'b0);
    opened = $realtime;
    hold_level(ZERO);

    // Count conversions once the monitor has closed the previous one
    #1;
    base = conversions;
    sleeps_before = sleeps;

    // Pulse two conversions later, before that one's sample opens
    #(opened + 28.6 * PERIOD - $realtime);
    hold_level(0.06);
    #(2 * PERIOD);
    hold_level(ZERO);

    // Check the pulsed conversion after its cycle 15
    #(opened + 32 * PERIOD + 15 * PERIOD - $realtime);
    if (sleeps != sleeps_before || awake !== 1'b1)
      fail("the macro slept after a conversion with the flag high in its cycles 0 and 1");
    #(2 * PERIOD);
    if (conversions - base != 3)
      fail($sformatf("%0d conversions finished by the end of the pulsed one, expected 3", conversions - base));
    else if (finished_flags == 0 || !finished_code_quiet)
      fail($sformatf("the pulsed conversion had the flag high in %0d cycles and %s code, so the case does not test calm",
                     finished_flags, finished_code_quiet ? "a quiet" : "an outside"));
    else
      $display("logic_tb:   flag high in %0d cycles of the conversion, code %0d, still awake", finished_flags,
               conv_code);

    wait_sleep("flag before sample", 4);
    if (conversions - base != 5 || last_sleep_run != 2)
      fail($sformatf("awake fell %0d conversions after the pulsed one (quiet run %0d), expected 2",
                     conversions - base - 3, last_sleep_run));
    $display("logic_tb:   awake fell %0d conversions after the pulsed one, expected 2", conversions - base - 3);
  endtask

  task automatic reset_mid_conversion;
    bit reached;
    $display("logic_tb: reset in mid-conversion");
    quiet_exp = 4'd2;
    wake(0.31, "reset mid-conversion");
    wait_valids(1);
    wait (sample === 1'b1);
    wait (sample === 1'b0);
    #(4.3 * PERIOD);
    if (dp === 9'd0 && dn === 9'd0 || sample !== 1'b0)
      fail("no decision taken 4 cycles into the conversion, so the reset is not mid-conversion");
    rst_n = 1'b0;
    #1;
    if (sample !== 1'b1 || cmp_clk !== 1'b0 || dp !== 9'd0 || dn !== 9'd0 || code !== 10'd0
        || valid !== 1'b0 || awake !== 1'b0)
      fail($sformatf("1 ns into reset: sample %b, cmp_clk %b, dp %h, dn %h, code %0d, valid %b, awake %b",
                     sample, cmp_clk, dp, dn, code, valid, awake));
    #(10.6 * PERIOD);
    rst_n = 1'b1;
    wait_awake(1'b1, 10 * PERIOD, reached);
    if (!reached)
      fail("no wake after reset with the input outside the window");
    wait_valids(3);
    $display("logic_tb:   after reset: code %0d, ideal %0d", conv_code, ideal_code(vd));
    hold_level(ZERO);
    wait_sleep("after reset", 8);
  endtask

  // Near-Nyquist sine that the slow detector can't follow
  task automatic nyquist_sine(input int exponent, input bit must_stay_awake);
    int count_before, rises, first_sleep_conversions, start_conversions;
    real start;
    $display("logic_tb: 30 kHz, 70 mV sine, quiet_exp %0d", exponent);
    quiet_exp = 4'(exponent);
    wake(0.06, "sine");
    wait_valids(2);
    start_sine(0.07, 30e3);
    start = $realtime;
    start_conversions = conversions;
    count_before = sleeps;
    longest_code_run = 0;
    first_sleep_conversions = -1;
    rises = -1;
    while ($realtime < start + 2000 * PERIOD) begin
      #(PERIOD);
      if (first_sleep_conversions < 0 && sleeps != count_before)
        first_sleep_conversions = conversions - start_conversions;

      // Check the flags from 200 us on, once the wake level has decayed
      if (rises < 0 && $realtime >= start + 200 * PERIOD) begin
        if (hi !== 1'b0 || lo !== 1'b0)
          fail("a flag is still high 200 us into the sine");
        rises = flag_rises;
      end
    end
    if (flag_rises != rises)
      fail($sformatf("%0d flag rises during the sine, so it did not leave both flags low", flag_rises - rises));
    if (first_sleep_conversions < 0)
      $display("logic_tb:   awake through 2 ms of sine, longest run of codes within 512 +- 20: %0d",
               longest_code_run);
    else
      $display("logic_tb:   asleep after %0d conversions of sine, longest run of codes within 512 +- 20: %0d",
               first_sleep_conversions, longest_code_run);
    if (must_stay_awake && first_sleep_conversions >= 0)
      fail($sformatf("the macro slept during the sine with quiet_exp %0d", exponent));
    if (must_stay_awake && conversions - start_conversions < 120)
      fail($sformatf("only %0d conversions in 2 ms of sine, expected 125", conversions - start_conversions));
    // Return to sleep through reset above quiet_exp 6, to spare a long count
    hold_level(ZERO);
    if (exponent > 6)
      reset_pulse;
    else if (awake === 1'b1)
      wait_sleep("after the sine", 8);
  endtask

  // Suites

  initial begin
    if (!$value$plusargs("suite=%s", suite) || (suite != "ideal" && suite != "ss_detector")) begin
      $display("logic_tb: give +suite=ideal or +suite=ss_detector");
      $finish(1);
    end
    if (!$value$plusargs("params=%s", params)) begin
      $display("logic_tb: give +params=FILE");
      $finish(1);
    end
    $display("logic_tb: suite %s, parameters %s", suite, params);

    // Reset with the clock running
    rst_n = 1'b0;
    #1 armed = 1'b1;
    #(5.3 * PERIOD - 1);
    rst_n = 1'b1;
    #(10 * PERIOD);

    if (suite == "ideal") begin
      inside_window;
      window_exit(1.0, 1'b1);
      window_exit(-1.0, 1'b1);
      window_edges;
      quiet_count(0);
      quiet_count(1);
      quiet_count(4);
      interrupted_count;
      slow_crossings;
      exit_mid_conversion;
      flag_before_sample;
      reset_mid_conversion;
      quiet_count(15);
    end else begin
      window_exit(1.0, 1'b0);
      window_exit(-1.0, 1'b0);
      nyquist_sine(4, 1'b1);
      nyquist_sine(15, 1'b1);
      for (int k = 0; k < 4; k++)
        nyquist_sine(k, 1'b0);
      exit_mid_conversion;
    end

    #(20 * PERIOD);
    $display("logic_tb: %0d conversions, %0d held codes and %0d moving codes checked, %0d wakes, %0d sleeps",
             conversions, exact_checks, tracking_checks, wakes, sleeps);
    if (conversions == 0 || exact_checks == 0)
      fail("no conversion was checked");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
