// Controller reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 1000.0;
  localparam real ASSERT_AT = 100.3;
  localparam real RESET_LENGTH = 5300.0;
  localparam real AFTER_RELEASE = 40000.0;
  localparam real SPACING = 250.0;
  localparam int CASES = 6;
  localparam int PRINTED = 100;

  // Output order {sample, cmp_clk, dp, dn, code, valid, awake}
  localparam logic [31:0] RESET_VALUE = {1'b1, 1'b0, 9'd0, 9'd0, 10'd0, 1'b0, 1'b0};

  string case_name [CASES] = '{
    "clock running",
    "clock held low",
    "clock held high",
    "clock held low, running after release",
    "clock held high, running after release",
    "clock running, flag raised after release"
  };

  logic rst_n;
  logic clk [CASES];
  logic hi [CASES];
  logic [31:0] outputs [CASES];

  // One controller for each case, every flop unknown at time 0
  for (genvar n = 0; n < CASES; n++) begin : dut
    logic sample, cmp_clk, valid, awake;
    logic [8:0] dp, dn;
    logic [9:0] code;

    sar_ctrl controller (
      .clk       (clk[n]),
      .rst_n     (rst_n),
      .hi        (hi[n]),
      .lo        (1'b0),
      .cmp       (1'b0),
      .quiet_exp (4'd0),
      .sample    (sample),
      .cmp_clk   (cmp_clk),
      .dp        (dp),
      .dn        (dn),
      .code      (code),
      .valid     (valid),
      .awake     (awake)
    );

    assign outputs[n] = {sample, cmp_clk, dp, dn, code, valid, awake};
  end

  // Clocks and flags
  real release_at;
  bit released = 1'b0;

  initial begin
    for (int n = 0; n < CASES; n++) begin
      clk[n] = n == 2 || n == 4;
      hi[n] = 1'b0;
    end
  end

  always #(PERIOD / 2) begin
    clk[0] = ~clk[0];
    clk[5] = ~clk[5];
    if (released) begin
      clk[3] = ~clk[3];
      clk[4] = ~clk[4];
    end
  end

  // Count unknown bits and wrong known bits
  int unknown_bits = 0, wrong_bits = 0, samples = 0, printed = 0;
  int case_unknown [CASES], case_wrong [CASES];

  task automatic inspect(input bit check_values, input string phase);
    logic [31:0] value;
    int unknown, wrong;
    samples++;
    for (int n = 0; n < CASES; n++) begin
      value = outputs[n];
      unknown = 0;
      wrong = 0;
      for (int b = 0; b < 32; b++) begin
        if (value[b] !== 1'b0 && value[b] !== 1'b1)
          unknown++;
        else if (check_values && (n != 5 || !released) && value[b] !== RESET_VALUE[b])
          wrong++;
      end
      case_unknown[n] += unknown;
      case_wrong[n] += wrong;
      unknown_bits += unknown;
      wrong_bits += wrong;
      if ((unknown > 0 || wrong > 0) && printed < PRINTED) begin
        printed++;
        $display("reset_tb: %s, %s, %0.3f us: %0d unknown and %0d wrong bits in {sample, cmp_clk, dp, dn, code, valid, awake} = %b",
                 case_name[n], phase, $realtime / 1000.0, unknown, wrong, value);
      end
    end
  endtask

  initial begin
    for (int n = 0; n < CASES; n++) begin
      case_unknown[n] = 0;
      case_wrong[n] = 0;
    end

    // Assert reset between clock edges
    #(ASSERT_AT);
    rst_n = 1'b0;
    $display("reset_tb: rst_n asserted at %0.3f us", $realtime / 1000.0);
    #1;
    forever begin
      inspect(1'b1, "in reset");
      if ($realtime + SPACING >= ASSERT_AT + RESET_LENGTH)
        break;
      #(SPACING);
    end

    // Release, then raise the flag of the last case
    #(ASSERT_AT + RESET_LENGTH - $realtime);
    rst_n = 1'b1;
    release_at = $realtime;
    released = 1'b1;
    $display("reset_tb: rst_n released at %0.3f us", $realtime / 1000.0);
    #1;
    while ($realtime < release_at + AFTER_RELEASE) begin
      if ($realtime >= release_at + 2 * PERIOD)
        hi[5] = 1'b1;
      inspect(1'b1, "after release");
      #(SPACING);
    end

    // Report
    for (int n = 0; n < CASES; n++)
      $display("reset_tb: %-42s %4d unknown bits, %4d wrong reset bits", case_name[n], case_unknown[n], case_wrong[n]);
    if (dut[5].awake !== 1'b1) begin
      wrong_bits++;
      $display("reset_tb: the flag raised after release did not wake the controller");
    end
    $display("reset_tb: %0d sample times of %0d cases, %0d unknown bits, %0d wrong reset bits (counted in reset_unknowns)",
             samples, CASES, unknown_bits, wrong_bits);
    $display("reset_unknowns = %0d", unknown_bits + wrong_bits);
    $finish;
  end

endmodule
