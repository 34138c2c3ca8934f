// SAR controller

`timescale 1ns / 1ps

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hi,
  input  logic       lo,
  input  logic       cmp,
  input  logic [3:0] quiet_exp,
  output logic       sample,
  output logic       cmp_clk,
  output logic [8:0] dp,
  output logic [8:0] dn,
  output logic [9:0] code,
  output logic       valid,
  output logic       awake
);

  // Window flag synchroniser, free-running clock
  logic flag_meta, flag_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flag_meta <= 1'b0;
      flag_sync <= 1'b0;
    end else begin
      flag_meta <= hi | lo;
      flag_sync <= flag_meta;
    end
  end

  // Clock gate
  // Keep awake in the enable so that the clock never stops inside a conversion.
  logic gclk;

  logic gclk_gate;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (flag_sync | awake),
    .GCLK (gclk_gate)
  );

  // Buffer the gated clock
  // The gate alone gives its 54 flops edges of several ns, and the counter then
  // races through its own hold time. The routed block replaces this buffer with
  // its clock tree, which is off in sleep like this one.
  sky130_fd_sc_hd__clkbuf_8 gclk_buffer (
    .A (gclk_gate),
    .X (gclk)
  );

  // Sequencer state, rising edges of the gated clock
  logic [3:0]  cycle;
  logic        track_late;
  logic        calm;
  logic [14:0] quiet_count;
  logic        lsb;

  logic [14:0] quiet_mask;
  logic        count_done, code_quiet, quiet, sleep_now;

  assign quiet_mask = 15'((16'd1 << quiet_exp) - 16'd1);
  assign count_done = &(quiet_count | ~quiet_mask);
  assign code_quiet = code >= 10'd492 && code <= 10'd532;
  assign quiet      = calm && !flag_sync && code_quiet;
  assign sleep_now  = cycle == 4'd15 && quiet && count_done;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      cycle       <= 4'd0;
      track_late  <= 1'b1;
      calm        <= 1'b0;
      quiet_count <= 15'd0;
      code        <= 10'd0;
      valid       <= 1'b0;
      awake       <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      awake <= !sleep_now;

      // Register the code on entry to cycle 12
      valid <= cycle == 4'd11;
      if (cycle == 4'd11)
        code <= {dn, lsb};

      // Close the sample at the start of cycle 13
      if (cycle == 4'd12)
        track_late <= 1'b1;
      else if (cycle == 4'd1)
        track_late <= 1'b0;

      // Count quiet conversions
      if (cycle == 4'd15) begin
        calm <= 1'b1;
        if (!quiet || count_done)
          quiet_count <= 15'd0;
        else
          quiet_count <= quiet_count + 15'd1;
      end else begin
        calm <= calm && !flag_sync;
      end
    end
  end

  // Decisions and plate drivers, falling edges of the gated clock
  logic track_early, cmp_enable;

  always_ff @(negedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      track_early <= 1'b1;
      cmp_enable  <= 1'b0;
      lsb         <= 1'b0;
      dp          <= 9'd0;
      dn          <= 9'd0;
    end else begin
      case (cycle)
        4'd1: begin
          track_early <= 1'b0;
          cmp_enable  <= 1'b1;
        end
        4'd11: begin
          cmp_enable <= 1'b0;
          lsb        <= cmp;
        end
        4'd12: begin
          track_early <= 1'b1;
          dp          <= 9'd0;
          dn          <= 9'd0;
        end
        default: ;
      endcase

      // Raise the lower side's next plate
      for (int k = 0; k < 9; k++) begin
        if (cycle == 4'(10 - k)) begin
          dn[k] <= cmp;
          dp[k] <= !cmp;
        end
      end
    end
  end

  // Outputs
  // cmp_enable changes only while gclk is low, and the two track flags never
  // change on the same edge, so neither gate can glitch.
  assign cmp_clk = gclk & cmp_enable;
  assign sample  = track_late & track_early;

endmodule
