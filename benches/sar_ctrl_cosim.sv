// SAR controller wrapper for d_cosim

`timescale 1ns / 1ps

module sar_ctrl_cosim (
  input  logic [8:0]  in,
  output logic [31:0] out,
  output logic        unknown
);

  logic clk, rst_n, hi, lo, cmp;
  logic [3:0] quiet_exp;
  logic sample, cmp_clk, valid, awake;
  logic [8:0] dp, dn;
  logic [9:0] code;

  // Unpack the input vector
  assign {clk, rst_n, hi, lo, cmp, quiet_exp} = in;

  sar_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .hi        (hi),
    .lo        (lo),
    .cmp       (cmp),
    .quiet_exp (quiet_exp),
    .sample    (sample),
    .cmp_clk   (cmp_clk),
    .dp        (dp),
    .dn        (dn),
    .code      (code),
    .valid     (valid),
    .awake     (awake)
  );

  // Pack the output vector
  // The Icarus plug-in carries at most 32 bits a port, so unknown has a port of its own.
  assign out = {sample, cmp_clk, dp, dn, code, valid, awake};

  // Latch any unknown output once reset has been released
  logic released = 1'b0;

  initial unknown = 1'b0;

  always @(posedge rst_n)
    released = 1'b1;

  always @(out or released)
    if (released && $isunknown(out))
      unknown = 1'b1;

endmodule
