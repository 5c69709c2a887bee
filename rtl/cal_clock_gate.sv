// Logic clock gate

`timescale 1ns / 1ps

module cal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
    .GCLK(gated_clk),
    .CLK (clk),
    .GATE(enable)
  );
`else
  // Model the kit cell as a latch open while clk is low
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
