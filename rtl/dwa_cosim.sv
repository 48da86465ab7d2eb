// Co-simulation wrapper of the pointer

`timescale 1ns / 1ps

// Keep one input and one output vector because d_cosim maps ports in order.
module dwa_cosim (
  input  logic [4:0] in,
  output logic [2:0] out
);

  // Pulse reset during the first nanosecond. A loop deck starts from a defined
  // state with pd low, where the macro's power-down would have reset the pointer.
  // The pulse starts high so that the register sees a falling edge.
  logic power_on_n = 1'b1;
  initial begin
    #0.1 power_on_n = 1'b0;
    #0.9 power_on_n = 1'b1;
  end

  dwa_pointer pointer (
    .clk   (in[4]),
    .rst_n (in[3] & power_on_n),
    .therm (in[2:0]),
    .sel   (out)
  );

endmodule
