// Pointer reset test

`timescale 1ns / 1ps

module dwa_reset_tb;

  localparam real PERIOD = 40.0;

  // Every input starts unknown, as at power-up, so the reset must give the first known state.
  logic       clk;
  logic       rst_n;
  logic [2:0] therm;
  logic [2:0] sel;

  int checks;
  int unknowns;

  dwa_pointer dut (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .sel   (sel)
  );

  task automatic check(input string what);
    checks++;
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if ($isunknown(sel[bit_index])) begin
        unknowns++;
        if (unknowns <= 20)
          $display("reset: FAIL sel[%0d] is %b %s at %0t", bit_index, sel[bit_index], what, $time);
      end
  endtask

  task automatic cycle(input logic [2:0] code);
    therm = code;
    #(PERIOD / 2);
    clk = 1'b1;
    #(PERIOD / 4);
    check($sformatf("after code %b", code));
    clk = 1'b0;
    #(PERIOD / 4);
    check($sformatf("between edges after code %b", code));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    checks = 0;
    unknowns = 0;

    // assert reset from the unknown state, with the clock and the code still unknown
    $display("reset: reset from unknown inputs");
    #(5.0);
    rst_n = 1'b0;
    #(2.0);
    check("in reset with unknown clock and code");
    clk = 1'b0;
    therm = 3'bxzx;
    #(PERIOD);
    clk = 1'b1;
    #(PERIOD / 2);
    check("in reset after a clock edge with an unknown code");
    clk = 1'b0;
    #(PERIOD / 2);
    rst_n = 1'b1;
    #(1.0);
    check("after reset");

    // every code, twice round, and every pair of codes
    $display("reset: every code after reset");
    for (int round = 0; round < 2; round++)
      for (int code = 0; code < 8; code++) cycle(code[2:0]);
    for (int first = 0; first < 8; first++)
      for (int second = 0; second < 8; second++) begin
        cycle(first[2:0]);
        cycle(second[2:0]);
      end

    // reset again in the middle of the run, between clock edges
    $display("reset: reset in the middle of the run");
    therm = 3'b001;
    #(PERIOD / 2);
    clk = 1'b1;
    #(3.0);
    rst_n = 1'b0;
    #(2.0);
    check("in reset in the middle of the run");
    rst_n = 1'b1;
    #(1.0);
    check("after reset in the middle of the run");
    clk = 1'b0;
    #(PERIOD / 2);
    for (int code = 7; code >= 0; code--) cycle(code[2:0]);

    $display("reset: %0d checks of three outputs, %0d unknown", checks, unknowns);
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
