// Two-flop synchroniser

`timescale 1ns / 1ps

module cal_sync #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic reset_n,
  input  logic d,
  output logic q,
  output logic busy
);

  logic meta;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      meta <= RESET_VALUE;
      q    <= RESET_VALUE;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end

  // Flag a one in either stage so the clock gate can wait for it to drain
  assign busy = meta | q;

endmodule
