`timescale 1ns/1ps

// napdb_agc for d_cosim

// d_cosim passes one input and one output vector, so the ports are packed here.
module napdb_agc_cosim (
  input  logic [9:0] in,
  output logic [6:0] out
);

  napdb_agc agc (
    .clk     (in[0]),
    .rst_n   (in[1]),
    .en      (in[2]),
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
