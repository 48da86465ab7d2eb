// Pointer testbench against a reference model

`timescale 1ns / 1ps

module dwa_pointer_tb;

  localparam real PERIOD = 40.0;
  localparam int RANDOM_CYCLES = 3000;

  logic       clk;
  logic       rst_n;
  logic [2:0] therm;
  logic [2:0] sel;

  int model_pointer;
  logic [2:0] model_sel;
  int checks;
  int failures;
  int cycles;

  // coverage of pointer state, code and the next code
  bit seen_code [3][8];
  bit seen_pair [3][8][8];
  bit seen_wrap [3];
  int previous_code;

  dwa_pointer dut (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .sel   (sel)
  );

  function automatic int ones(input logic [2:0] code);
    int total = 0;
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if (code[bit_index] === 1'b1) total++;
    return total;
  endfunction

  // Build the select from the unit list, not from a rotated mask, so the model
  // shares no structure with the design.
  function automatic logic [2:0] units(input int pointer, input int count);
    logic [2:0] result = 3'b000;
    int unit = pointer;
    for (int step = 0; step < count; step++) begin
      result[unit] = 1'b1;
      unit = (unit == 2) ? 0 : unit + 1;
    end
    return result;
  endfunction

  task automatic check(input string what);
    checks++;
    if (sel !== model_sel) begin
      failures++;
      if (failures <= 20)
        $display("logic: FAIL %s at %0t: sel %b, expected %b (pointer now %0d, therm now %b)",
                 what, $time, sel, model_sel, model_pointer, therm);
    end
  endtask

  // Drive the code at mid-period, clock it in, and check the select well after the edge
  // and again just before the next edge, after the code has moved.
  task automatic cycle(input logic [2:0] code);
    int count;
    therm = code;
    #(PERIOD / 2);
    count = ones(code);
    seen_code[model_pointer][code] = 1'b1;
    if (previous_code >= 0) seen_pair[model_pointer][previous_code][code] = 1'b1;
    if (model_pointer + count >= 3) seen_wrap[model_pointer] = 1'b1;
    clk = 1'b1;
    model_sel = units(model_pointer, count);
    model_pointer = (model_pointer + count) % 3;
    previous_code = code;
    cycles++;
    #(PERIOD / 4);
    check("after the clock edge");
    clk = 1'b0;
    therm = ~code;
    #(PERIOD / 4 - 1.0);
    check("with the code moved between edges");
    #1.0;
  endtask

  task automatic reset_pulse(input real width);
    rst_n = 1'b0;
    model_pointer = 0;
    model_sel = 3'b000;
    previous_code = -1;
    #(width);
    check("during reset");
    rst_n = 1'b1;
    #(1.0);
    check("after reset");
  endtask

  task automatic go_to(input int pointer);
    while (model_pointer != pointer) cycle(3'b001);
  endtask

  int code;
  int seed = 20261221;
  int first;
  int second;
  int uncovered;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    clk = 1'b0;
    therm = 3'b000;
    rst_n = 1'b1;
    checks = 0;
    failures = 0;
    cycles = 0;
    previous_code = -1;
    model_pointer = 0;
    model_sel = 3'b000;

    // every code from every pointer state, and every pair of codes
    $display("logic: every pair of codes from every pointer state");
    #(7.0);
    reset_pulse(5.0);
    for (int pointer = 0; pointer < 3; pointer++)
      for (first = 0; first < 8; first++)
        for (second = 0; second < 8; second++) begin
          go_to(pointer);
          cycle(first[2:0]);
          cycle(second[2:0]);
        end
    $display("logic: %0d cycles, %0d checks, %0d failed", cycles, checks, failures);

    // seeded random codes with asynchronous resets at odd instants
    $display("logic: %0d random cycles with resets in the middle of the run", RANDOM_CYCLES);
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      code = $unsigned($random(seed)) % 8;
      cycle(code[2:0]);
      if (count % 500 == 250) begin
        #(3.0 + (count % 7));
        reset_pulse(2.5);
      end
    end
    $display("logic: %0d cycles, %0d checks, %0d failed", cycles, checks, failures);

    // a reset edge that comes while the clock is high
    $display("logic: reset while the clock is high, then a long run of full codes");
    therm = 3'b011;
    #(PERIOD / 2);
    clk = 1'b1;
    model_sel = units(model_pointer, 2);
    model_pointer = (model_pointer + 2) % 3;
    #(5.0);
    check("after the clock edge");
    reset_pulse(3.0);
    #(5.0);
    check("with the clock still high after reset");
    clk = 1'b0;
    #(PERIOD / 4);
    for (int count = 0; count < 7; count++) cycle(3'b111);
    for (int count = 0; count < 7; count++) cycle(3'b010);

    // coverage
    uncovered = 0;
    for (int pointer = 0; pointer < 3; pointer++) begin
      if (!seen_wrap[pointer]) uncovered++;
      for (first = 0; first < 8; first++) begin
        if (!seen_code[pointer][first]) uncovered++;
        for (second = 0; second < 8; second++)
          if (!seen_pair[pointer][first][second]) uncovered++;
      end
    end
    $display("logic: %0d of %0d coverage bins missed", uncovered, 3 + 3 * 8 + 3 * 64);
    if (uncovered != 0) failures++;

    $display("logic: %0d cycles, %0d checks, %0d failed", cycles, checks, failures);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
