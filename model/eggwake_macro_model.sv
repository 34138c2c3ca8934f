// eggwake_sar macro model

`timescale 1ns / 1ps

module eggwake_macro_model (
  input  real        vinp, vinn,
  input  logic       clk, rst_n,
  input  logic [3:0] quiet_exp,
  output logic [9:0] code,
  output logic       valid, awake,
  output logic       hi, lo, sample, cmp_clk,
  output logic [8:0] dp, dn
);

  logic outp, outn;

  eggwake_analog_model analog (
    .vinp    (vinp),
    .vinn    (vinn),
    .sample  (sample),
    .cmp_clk (cmp_clk),
    .dp      (dp),
    .dn      (dn),
    .hi      (hi),
    .lo      (lo),
    .outp    (outp),
    .outn    (outn)
  );

  sar_ctrl controller (
    .clk       (clk),
    .rst_n     (rst_n),
    .hi        (hi),
    .lo        (lo),
    .cmp       (outp),
    .quiet_exp (quiet_exp),
    .sample    (sample),
    .cmp_clk   (cmp_clk),
    .dp        (dp),
    .dn        (dn),
    .code      (code),
    .valid     (valid),
    .awake     (awake)
  );

endmodule
