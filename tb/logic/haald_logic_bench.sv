`timescale 1ns / 1ps

module haald_logic_bench;

  localparam real LSB = 2.0e-6;
  localparam real KEEP_ALIVE = 1.0e-6;
  localparam real TOLERANCE = 0.1 * LSB;
  localparam real PERIOD_NS = 20.0;
  localparam real SETTLE_NS = 1000.0;
  localparam int RANDOM_CODES = 256;

  logic       clock = 1'b0;
  logic       reset_n;
  logic [7:0] data = 8'd0;
  logic [7:0] code;
  real        iout;
  real        iout_voltage = 0.7;

  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;
  int seed = 20261;

  haald_ctrl register_under_test (
      .CLK(clock),
      .RST_N(reset_n),
      .D(data),
      .Q(code)
  );

  haald_model dac (
      .code(code),
      .iout_voltage(iout_voltage),
      .iout(iout)
  );

  function automatic real expected_current(input logic [7:0] value);
    return KEEP_ALIVE + LSB * value;
  endfunction

  function automatic int unknown_bits(input logic [7:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if ($isunknown(value[bit_index])) count++;
    return count;
  endfunction

  task automatic check_current(input logic [7:0] value, input string step);
    real difference;
    difference = iout - expected_current(value);
    checks++;
    if (!(difference <= TOLERANCE && difference >= -TOLERANCE)) begin
      failures++;
      $display("mismatch: %s, code %0d, q %b, iout %g A, expected %g A", step, value, code, iout,
               expected_current(value));
    end
  endtask

  task automatic pulse_clock;
    clock = 1'b1;
    #(PERIOD_NS / 2);
    clock = 1'b0;
    #(PERIOD_NS / 2);
  endtask

  // the new code is set up while the clock is low, and the output must not move before the edge
  task automatic load(input logic [7:0] value);
    logic [7:0] held;
    held = code;
    data = value;
    #(SETTLE_NS);
    check_current(held, "before the clock edge");
    pulse_clock();
    #(SETTLE_NS);
    check_current(value, "after the clock edge");
  endtask

  initial begin
    // reset from power-up with the clock stopped, so only an asynchronous clear can define
    // the register; reset_n starts unknown so that its fall is an edge
    data = $random(seed);
    #1 reset_n = 1'b0;
    #(PERIOD_NS);
    reset_unknowns = unknown_bits(code) + (iout != iout);
    if (code !== 8'd0) begin
      failures++;
      $display("mismatch: q is %b during reset", code);
    end
    #(SETTLE_NS);
    check_current(8'd0, "during reset");

    reset_n = 1'b1;
    #(PERIOD_NS);

    // every code upwards, then downwards
    for (int value = 1; value < 256; value++) load(value);
    for (int value = 254; value >= 0; value--) load(value);

    // codes at random, from a fixed seed
    for (int count = 0; count < RANDOM_CODES; count++) load($random(seed));

    // reset in the middle of a clock's low phase clears the register at once
    load(8'd255);
    #(PERIOD_NS / 4);
    reset_n = 1'b0;
    #1;
    if (code !== 8'd0) begin
      failures++;
      $display("mismatch: q is %b 1 ns after reset was asserted", code);
    end
    #(SETTLE_NS);
    check_current(8'd0, "after a reset with the clock stopped");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
