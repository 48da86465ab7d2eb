// Co-simulation wrapper of the pointer

`timescale 1ns / 1ps

// Keep one input and one output vector because d_cosim maps ports in order.
module dwa_cosim (
  input  logic [4:0] in,
  output logic [2:0] out
);

  dwa_pointer pointer (
    .clk   (in[4]),
    .rst_n (in[3]),
    .therm (in[2:0]),
    .sel   (out)
  );

endmodule
