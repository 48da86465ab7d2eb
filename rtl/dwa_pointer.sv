// Data-weighted-averaging pointer

`timescale 1ns / 1ps

module dwa_pointer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] therm,
  output logic [2:0] sel
);

  logic [1:0] pointer;
  logic [1:0] start;
  logic [1:0] count;
  logic [2:0] mask;
  logic [2:0] rotated;
  logic [2:0] sum;
  logic [2:0] wrapped;
  logic [1:0] next_pointer;

  // count ones, bubbles included
  assign count = {1'b0, therm[0]} + {1'b0, therm[1]} + {1'b0, therm[2]};

  // select units start .. start+count-1; the unused state 3 acts as 0
  assign start = (pointer == 2'd3) ? 2'd0 : pointer;
  assign mask = (count == 2'd0) ? 3'b000 :
                (count == 2'd1) ? 3'b001 :
                (count == 2'd2) ? 3'b011 : 3'b111;
  assign rotated = (start == 2'd1) ? {mask[1:0], mask[2]} :
                   (start == 2'd2) ? {mask[0], mask[2:1]} : mask;

  // advance modulo 3
  assign sum = {1'b0, start} + {1'b0, count};
  assign wrapped = sum - 3'd3;
  assign next_pointer = (sum >= 3'd3) ? wrapped[1:0] : sum[1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= 2'd0;
      sel     <= 3'b000;
    end else begin
      pointer <= next_pointer;
      sel     <= rotated;
    end
  end

endmodule
