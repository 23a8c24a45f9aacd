`timescale 1ns/1ps

// napdb_agc for d_cosim

// d_cosim passes one input and one output vector, so the ports are packed here.
module napdb_agc_cosim (
  input  logic [9:0] in,
  output logic [6:0] out
);

  logic clk;
  logic en;

  // An adc_bridge passes an input between its thresholds as x, and Icarus
  // takes 0 to x and x to 1 as two rising edges. The clock and the
  // asynchronous enable are therefore high only when known to be high.
  assign clk = in[0] === 1'b1;
  assign en  = in[2] === 1'b1;

  napdb_agc agc (
    .clk     (clk),
    .rst_n   (in[1]),
    .en      (en),
    .agc_en  (in[3]),
    .hi      (in[4]),
    .lo      (in[5]),
    .code_in (in[9:6]),
    .code    (out[3:0]),
    .settled (out[4]),
    .over    (out[5]),
    .under   (out[6])
  );

endmodule
