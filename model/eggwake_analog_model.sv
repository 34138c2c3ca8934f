// eggwake_sar analog model

`timescale 1ns / 1ps

module eggwake_analog_model (
  input  real        vinp, vinn,        // V, sensor voltages, each behind source_r
  input  logic       sample, cmp_clk,
  input  logic [8:0] dp, dn,
  output logic       hi, lo,
  output logic       outp, outn         // comparator outputs, outp = 1 means top_p > top_n
);

  // Physical and mathematical constants
  localparam real boltzmann    = 1.380649e-23;       // J/K
  localparam real zero_celsius = 273.15;             // K
  localparam real pi           = 3.141592653589793;

  // Integration steps
  // Each input is taken as held between its changes, which is how a testbench
  // drives a real, and every change and edge updates the model exactly. The
  // sampler steps in between only while a top plate is more than settle_band
  // from its input, so that Ron follows the plate. The detector steps only to
  // see a crossing while its input holds still.
  localparam real sampler_step  = 4e-9;    // s
  localparam real settle_band   = 1e-3;    // V
  localparam real detector_step = 500e-9;  // s
  localparam real ns            = 1e-9;    // s, the time unit

  localparam int bits       = 9;
  localparam int table_size = 64;

  // Parameter names
  localparam int scalar_count = 13;
  string scalar_name [scalar_count] = '{
    "vdd", "vref", "temp", "c_top_p", "c_top_n", "unit_sigma", "comparator_offset",
    "comparator_noise", "trip", "hysteresis", "detector_tau", "detector_delay", "source_r"
  };
  localparam int bit_table_count = 3;
  string bit_table_name [bit_table_count] = '{"c_bit_p", "c_bit_n", "driver_ron"};
  localparam int curve_count = 2;
  string curve_name [curve_count] = '{"ron", "injection"};

  // Parameters, SI units
  real vdd;                 // V
  real vref;                // V
  real temp;                // C
  real c_top_p, c_top_n;    // F
  real unit_sigma;          // relative
  real comparator_offset;   // V
  real comparator_noise;    // V rms
  real trip, hysteresis;    // V
  real detector_tau;        // s
  real detector_delay;      // s
  real source_r;            // ohm
  real c_bit_p [bits];      // F
  real c_bit_n [bits];      // F
  real driver_ron [bits];   // ohm
  real curve_voltage [curve_count][table_size];  // V
  real curve_value [curve_count][table_size];    // ohm or V
  int  curve_length [curve_count];

  // Loader state
  real scalar_value [scalar_count];
  int  scalar_seen [scalar_count];
  real bit_table_value [bit_table_count][bits];
  int  bit_table_seen [bit_table_count][bits];
  string params_file;
  string tokens [8];
  int token_count;
  int line_number;

  // Random streams
  string seed_text;
  int seed;
  localparam int mismatch_stream = 0;
  localparam int sampling_stream = 1;
  localparam int decision_stream = 2;
  int mismatch_state, sampling_state, decision_state;

  // Array as drawn
  real c_group_p [bits], c_group_n [bits];  // F
  real c_total_p, c_total_n;                // F

  // Analog state
  real top_p, top_n;                        // V
  real plate_p [bits], plate_n [bits];      // V, bottom plates
  real target_p [bits], target_n [bits];    // V, driver outputs
  real input_p, input_n;                    // V, inputs held since the last update
  real last_update;                         // s
  logic tracking;
  logic plates_moving = 1'b0;
  logic top_moving = 1'b0;
  logic ready = 1'b0;

  // Sampler resistance on a uniform grid
  localparam int ron_grid = 2048;
  real ron_table [ron_grid + 1];  // ohm
  real ron_start;                 // V
  real ron_scale;                 // 1/V

  // Detector state
  real filtered;                            // V
  real detector_held;                       // V, input held since the last update
  real detector_time;                       // s, last update
  logic hi_raw, lo_raw;

  initial begin
    hi   = 1'b0;
    lo   = 1'b0;
    outp = 1'b0;
    outn = 1'b1;
  end

  // Character classes
  function automatic bit is_space(input byte c);
    return c == " " || c == 8'h09 || c == 8'h0a || c == 8'h0d;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Check a decimal number with optional sign, fraction and exponent
  function automatic bit is_number(input string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_index(input string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  // Stop on a bad parameter line
  task automatic reject(input string reason);
    if (line_number > 0)
      $fatal(1, "eggwake_analog_model: %s line %0d: %s", params_file, line_number, reason);
    else
      $fatal(1, "eggwake_analog_model: %s: %s", params_file, reason);
  endtask

  // Split a line into tokens, up to the comment
  task automatic split(input string line);
    int start;
    int i = 0;
    token_count = 0;
    while (i < line.len() && line[i] != "#") begin
      if (is_space(line[i])) begin
        i++;
      end else begin
        start = i;
        while (i < line.len() && !is_space(line[i]) && line[i] != "#") i++;
        if (token_count == 8) reject("too many fields");
        tokens[token_count] = line.substr(start, i - 1);
        token_count++;
      end
    end
  endtask

  function automatic real to_real(input string text);
    real value;
    int count;
    count = $sscanf(text, "%f", value);
    return value;
  endfunction

  function automatic int to_int(input string text);
    int value;
    int count;
    count = $sscanf(text, "%d", value);
    return value;
  endfunction

  // Store one parameter line
  task automatic store();
    int found = 0;
    int index, curve, length;
    real value;

    for (int s = 0; s < scalar_count; s++) begin
      if (tokens[0] == scalar_name[s]) begin
        found = 1;
        if (token_count != 2 || !is_number(tokens[1]))
          reject({"expected '", scalar_name[s], " value'"});
        if (scalar_seen[s] != 0) reject({"second value of ", scalar_name[s]});
        scalar_value[s] = to_real(tokens[1]);
        scalar_seen[s] = 1;
      end
    end

    for (int t = 0; t < bit_table_count; t++) begin
      if (tokens[0] == bit_table_name[t]) begin
        found = 1;
        if (token_count != 3 || !is_index(tokens[1]) || !is_number(tokens[2]))
          reject({"expected '", bit_table_name[t], " bit value'"});
        index = to_int(tokens[1]);
        if (index >= bits) reject({"bit out of range in ", bit_table_name[t]});
        if (bit_table_seen[t][index] != 0) reject({"second value of ", bit_table_name[t], " ", tokens[1]});
        bit_table_value[t][index] = to_real(tokens[2]);
        bit_table_seen[t][index] = 1;
      end
    end

    for (int c = 0; c < curve_count; c++) begin
      if (tokens[0] == curve_name[c]) begin
        found = 1;
        if (token_count != 3 || !is_number(tokens[1]) || !is_number(tokens[2]))
          reject({"expected '", curve_name[c], " voltage value'"});
        length = curve_length[c];
        if (length == table_size) reject({"too many lines of ", curve_name[c]});
        value = to_real(tokens[1]);
        if (length > 0 && value <= curve_voltage[c][length - 1])
          reject({curve_name[c], " voltages must increase"});
        curve_voltage[c][length] = value;
        curve_value[c][length] = to_real(tokens[2]);
        curve_length[c] = length + 1;
      end
    end

    if (!found) reject({"unknown name ", tokens[0]});
  endtask

  // Read the parameter file
  task automatic load();
    int file;
    int count;
    string line;

    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "eggwake_analog_model: no +params=FILE");
    file = $fopen(params_file, "r");
    if (file == 0)
      $fatal(1, "eggwake_analog_model: cannot open %s", params_file);

    line_number = 0;
    while (!$feof(file)) begin
      count = $fgets(line, file);
      if (count == 0) break;
      line_number++;
      split(line);
      if (token_count > 0) store();
    end
    $fclose(file);

    line_number = 0;
    for (int s = 0; s < scalar_count; s++)
      if (scalar_seen[s] == 0) reject({"missing ", scalar_name[s]});
    for (int t = 0; t < bit_table_count; t++)
      for (int k = 0; k < bits; k++)
        if (bit_table_seen[t][k] == 0) reject($sformatf("missing %s %0d", bit_table_name[t], k));
    for (int c = 0; c < curve_count; c++)
      if (curve_length[c] == 0) reject({"missing ", curve_name[c]});

    vdd               = scalar_value[0];
    vref              = scalar_value[1];
    temp              = scalar_value[2];
    c_top_p           = scalar_value[3];
    c_top_n           = scalar_value[4];
    unit_sigma        = scalar_value[5];
    comparator_offset = scalar_value[6];
    comparator_noise  = scalar_value[7];
    trip              = scalar_value[8];
    hysteresis        = scalar_value[9];
    detector_tau      = scalar_value[10];
    detector_delay    = scalar_value[11];
    source_r          = scalar_value[12];
    for (int k = 0; k < bits; k++) begin
      c_bit_p[k]    = bit_table_value[0][k];
      c_bit_n[k]    = bit_table_value[1][k];
      driver_ron[k] = bit_table_value[2][k];
    end
  endtask

  // Reject values that no circuit can have
  task automatic check();
    if (vref <= 0.0 || vref > vdd) reject("vref must lie in (0, vdd]");
    if (temp < -zero_celsius) reject("temp below absolute zero");
    if (c_top_p < 0.0 || c_top_n < 0.0) reject("negative c_top");
    if (unit_sigma < 0.0 || comparator_noise < 0.0) reject("negative sigma");
    if (trip <= 0.0) reject("trip must be positive");
    if (hysteresis < 0.0 || hysteresis >= trip) reject("hysteresis must lie in [0, trip)");
    if (detector_tau <= 0.0) reject("detector_tau must be positive");
    if (detector_delay < 0.0) reject("negative detector_delay");
    if (source_r < 0.0) reject("negative source_r");
    for (int k = 0; k < bits; k++) begin
      if (c_bit_p[k] <= 0.0 || c_bit_n[k] <= 0.0) reject($sformatf("c_bit %0d must be positive", k));
      if (driver_ron[k] <= 0.0) reject($sformatf("driver_ron %0d must be positive", k));
    end
    for (int i = 0; i < curve_length[0]; i++)
      if (curve_value[0][i] <= 0.0) reject("ron must be positive");
  endtask

  // Draw a uniform number in (0, 1) from one stream
  // Each stream keeps its own state, so the mismatch draw does not depend on
  // how many conversions run.
  function automatic real uniform(input int stream);
    int draw;
    if (stream == mismatch_stream) draw = $random(mismatch_state);
    else if (stream == sampling_stream) draw = $random(sampling_state);
    else draw = $random(decision_state);
    return ($unsigned(draw) + 0.5) / 4294967296.0;  // 2^32
  endfunction

  // Draw a standard Gaussian (Box-Muller)
  function automatic real gaussian(input int stream);
    real radius = $sqrt(-2.0 * $ln(uniform(stream)));
    return radius * $cos(2.0 * pi * uniform(stream));
  endfunction

  // Interpolate a curve, held flat beyond its ends
  function automatic real interpolate(input int c, input real voltage);
    int last = curve_length[c] - 1;
    real fraction;
    if (voltage <= curve_voltage[c][0]) return curve_value[c][0];
    if (voltage >= curve_voltage[c][last]) return curve_value[c][last];
    for (int i = 0; i < last; i++) begin
      if (voltage < curve_voltage[c][i + 1]) begin
        fraction = (voltage - curve_voltage[c][i]) / (curve_voltage[c][i + 1] - curve_voltage[c][i]);
        return curve_value[c][i] + fraction * (curve_value[c][i + 1] - curve_value[c][i]);
      end
    end
    return curve_value[c][last];
  endfunction

  // Tabulate Ron on a fine uniform grid
  // The sampler looks Ron up at every step, and a search of the curve there
  // would cost most of the run time.
  task automatic tabulate_ron();
    int last = curve_length[0] - 1;
    ron_start = curve_voltage[0][0];
    ron_scale = last > 0 ? ron_grid / (curve_voltage[0][last] - ron_start) : 0.0;
    for (int i = 0; i <= ron_grid; i++)
      ron_table[i] = last > 0 ? interpolate(0, ron_start + i / ron_scale) : curve_value[0][0];
  endtask

  function automatic real injection(input real voltage);
    return interpolate(1, voltage);
  endfunction

  // Draw one group of units
  // Group k holds 2^k units whose nominal total is c_bit k.
  function automatic real draw_group(input real c_bit, input int k);
    real unit = c_bit / (1 << k);
    real total = 0.0;
    for (int u = 0; u < (1 << k); u++) begin
      total += unit * (1.0 + unit_sigma * gaussian(mismatch_stream));
    end
    return total;
  endfunction

  // Bring the plates up to a time
  // The sampler's update is written out here rather than called, because a
  // function call costs more than the arithmetic in this simulator.
  task advance(input real now);
    real span, settled, tau;
    int index;
    span = now - last_update;

    if (span > 0.0) begin
      // Settle the bottom plates, moving each floating top plate by charge sharing
      // dV_top = c_k * dV_bottom / C_total
      if (plates_moving) begin
        plates_moving = 1'b0;
        for (int k = 0; k < bits; k++) begin
          if (plate_p[k] != target_p[k]) begin
            settled = target_p[k] + (plate_p[k] - target_p[k]) * $exp(-span / (driver_ron[k] * c_group_p[k]));
            top_p += c_group_p[k] * (settled - plate_p[k]) / c_total_p;
            plate_p[k] = settled;
          end
          if (plate_n[k] != target_n[k]) begin
            settled = target_n[k] + (plate_n[k] - target_n[k]) * $exp(-span / (driver_ron[k] * c_group_n[k]));
            top_n += c_group_n[k] * (settled - plate_n[k]) / c_total_n;
            plate_n[k] = settled;
          end
          if (plate_p[k] != target_p[k] || plate_n[k] != target_n[k]) plates_moving = 1'b1;
        end
      end

      // Track each held input through the source and the switch
      // tau = (source_r + Ron(v_top)) * C_total
      // v(t + span) = x + (v - x) * exp(-span/tau)
      if (tracking) begin
        index = $rtoi((top_p - ron_start) * ron_scale + 0.5);
        index = index < 0 ? 0 : index > ron_grid ? ron_grid : index;
        tau = (source_r + ron_table[index]) * c_total_p;
        top_p = input_p + (top_p - input_p) * $exp(-span / tau);

        index = $rtoi((top_n - ron_start) * ron_scale + 0.5);
        index = index < 0 ? 0 : index > ron_grid ? ron_grid : index;
        tau = (source_r + ron_table[index]) * c_total_n;
        top_n = input_n + (top_n - input_n) * $exp(-span / tau);
      end
      last_update = now;
    end

    input_p = vinp;
    input_n = vinn;
    top_moving = tracking && (top_p - vinp > settle_band || vinp - top_p > settle_band ||
                              top_n - vinn > settle_band || vinn - top_n > settle_band);
  endtask

  // Open the sampler
  // dV = sqrt(k*T/C_total) * N(0, 1) + injection(v_held)
  task automatic hold();
    real kelvin = temp + zero_celsius;
    top_p += $sqrt(boltzmann * kelvin / c_total_p) * gaussian(sampling_stream) + injection(top_p);
    top_n += $sqrt(boltzmann * kelvin / c_total_n) * gaussian(sampling_stream) + injection(top_n);
  endtask

  // Load, draw the arrays and start settled on the inputs
  initial begin
    load();
    check();
    tabulate_ron();

    if ($value$plusargs("seed=%s", seed_text)) begin
      if (!is_index(seed_text)) $fatal(1, "eggwake_analog_model: +seed=%s is not a whole number", seed_text);
      seed = to_int(seed_text);
    end else begin
      seed = 1;
    end
    // Offset each stream's seed so that no two streams share a sequence
    mismatch_state = seed;
    sampling_state = seed + 1000003;
    decision_state = seed + 2000003;

    for (int k = 0; k < bits; k++) c_group_p[k] = draw_group(c_bit_p[k], k);
    for (int k = 0; k < bits; k++) c_group_n[k] = draw_group(c_bit_n[k], k);
    c_total_p = c_top_p;
    c_total_n = c_top_n;
    for (int k = 0; k < bits; k++) begin
      c_total_p += c_group_p[k];
      c_total_n += c_group_n[k];
      plate_p[k] = 0.0;
      plate_n[k] = 0.0;
      target_p[k] = 0.0;
      target_n[k] = 0.0;
    end

    top_p = vinp;
    top_n = vinn;
    input_p = vinp;
    input_n = vinn;
    last_update = $realtime * ns;
    tracking = sample === 1'b1;

    filtered = vinp - vinn;
    detector_held = filtered;
    detector_time = last_update;
    hi_raw = 1'b0;
    lo_raw = 1'b0;

    $display("eggwake_analog_model: %s, seed %0d, C_total %.6g F and %.6g F", params_file, seed,
             c_total_p, c_total_n);
    ready = 1'b1;
  end

  // Sampler steps while a top plate moves
  always begin : sampler_steps
    wait (ready && top_moving);
    #(sampler_step / ns);
    if (tracking) advance($realtime * ns);
  end

  // Inputs
  always @(vinp or vinn) begin
    if (ready) begin
      if (tracking) advance($realtime * ns);
      detector_advance($realtime * ns);
    end
  end

  // Sampler edges
  always @(sample) begin
    if (ready) begin
      advance($realtime * ns);
      if (tracking && sample !== 1'b1) begin
        tracking = 1'b0;
        top_moving = 1'b0;
        hold();
      end else begin
        tracking = sample === 1'b1;
        advance($realtime * ns);
      end
    end
  end

  // Drivers
  always @(dp or dn) begin
    if (ready) begin
      advance($realtime * ns);
      for (int k = 0; k < bits; k++) begin
        target_p[k] = dp[k] === 1'b1 ? vref : 0.0;
        target_n[k] = dn[k] === 1'b1 ? vref : 0.0;
      end
      plates_moving = 1'b1;
    end
  end

  // Comparator, deciding on the rising clock edge and holding while the clock is low
  // The decision flips at top_p - top_n = comparator_offset.
  always @(posedge cmp_clk) begin : comparator
    logic decision;
    if (ready && cmp_clk === 1'b1) begin
      advance($realtime * ns);
      decision = top_p - top_n - comparator_offset + comparator_noise * gaussian(decision_stream) >= 0.0;
      outp <= decision;
      outn <= !decision;
    end
  end

  // Wake detector
  // y' = (vd - y)/detector_tau on the held input, then a trip with hysteresis for
  // each sign. A crossing inside an update is timed exactly, and its flag edge
  // follows it by detector_delay, or comes at once where the update saw it later
  // than that.
  function real edge_delay(input real start, input real level, input real now);
    real crossing;
    crossing = detector_time + detector_tau * $ln((start - detector_held) / (level - detector_held));
    edge_delay = crossing + detector_delay > now ? crossing + detector_delay - now : 0.0;
  endfunction

  task detector_advance(input real now);
    real span, start;
    span = now - detector_time;

    if (span > 0.0) begin
      start = filtered;
      filtered = detector_held + (filtered - detector_held) * $exp(-span / detector_tau);

      if (!hi_raw && filtered > trip) begin
        hi_raw = 1'b1;
        hi <= #(edge_delay(start, trip, now) / ns) 1'b1;
      end else if (hi_raw && filtered < trip - hysteresis) begin
        hi_raw = 1'b0;
        hi <= #(edge_delay(start, trip - hysteresis, now) / ns) 1'b0;
      end

      if (!lo_raw && filtered < -trip) begin
        lo_raw = 1'b1;
        lo <= #(edge_delay(start, -trip, now) / ns) 1'b1;
      end else if (lo_raw && filtered > -(trip - hysteresis)) begin
        lo_raw = 1'b0;
        lo <= #(edge_delay(start, -(trip - hysteresis), now) / ns) 1'b0;
      end
      detector_time = now;
    end

    detector_held = vinp - vinn;
  endtask

  always begin : detector_steps
    wait (ready);
    #(detector_step / ns);
    detector_advance($realtime * ns);
  end

endmodule
