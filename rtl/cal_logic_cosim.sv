// Calibration logic for d_cosim

`timescale 1ns / 1ps

module cal_logic_cosim (
  input  logic [5:0]  inputs,
  output logic [12:0] outputs
);

  // Map the first node of each d_cosim port list to the top bit
  cal_logic logic_core (
    .clk   (inputs[5]),
    .rst_n (inputs[4]),
    .en    (inputs[3]),
    .cal   (inputs[2]),
    .cmp   (inputs[1]),
    .en_ack(inputs[0]),
    .done  (outputs[12]),
    .err   (outputs[11]),
    .code  (outputs[10:2]),
    .en_a  (outputs[1]),
    .strobe(outputs[0])
  );

endmodule
