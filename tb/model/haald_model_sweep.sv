`timescale 1ns / 1ps

module haald_model_sweep #(
    parameter real SECTION0 = 2.0e-6,
    parameter real SECTION1 = 4.0e-6,
    parameter real SECTION2 = 8.0e-6,
    parameter real SECTION3 = 16.0e-6,
    parameter real SECTION4 = 32.0e-6,
    parameter real SECTION5 = 64.0e-6,
    parameter real SECTION6 = 128.0e-6,
    parameter real SECTION7 = 256.0e-6,
    parameter real KEEP_ALIVE = 1.0e-6,
    parameter real OUTPUT_CONDUCTANCE = 0.0,
    parameter real OUTPUT_VOLTAGE = 0.7,
    parameter real TAU_NS = 27.0
);

  localparam real HOLD_NS = 40.0 * TAU_NS;

  logic [7:0] code = 8'd0;
  real        iout_voltage = OUTPUT_VOLTAGE;
  real        iout;
  string      sweep_path;
  int         sweep_file;

  haald_model #(
      .SECTION0(SECTION0), .SECTION1(SECTION1), .SECTION2(SECTION2), .SECTION3(SECTION3),
      .SECTION4(SECTION4), .SECTION5(SECTION5), .SECTION6(SECTION6), .SECTION7(SECTION7),
      .KEEP_ALIVE(KEEP_ALIVE), .OUTPUT_CONDUCTANCE(OUTPUT_CONDUCTANCE),
      .OUTPUT_VOLTAGE(OUTPUT_VOLTAGE), .TAU_NS(TAU_NS)
  ) dac (
      .code(code),
      .iout_voltage(iout_voltage),
      .iout(iout)
  );

  real low;
  real high;
  real start;
  real last_outside;
  real lsb;

  initial begin
    if (!$value$plusargs("sweep=%s", sweep_path)) $fatal(1, "no +sweep=FILE");
    sweep_file = $fopen(sweep_path, "w");
    if (sweep_file == 0) $fatal(1, "cannot write %s", sweep_path);

    // static sweep in Gray order, as on the transistors
    $fdisplay(sweep_file, "# code output_current_A (model)");
    for (int slot = 0; slot < 256; slot++) begin
      code = slot ^ (slot >> 1);
      #(HOLD_NS);
      $fdisplay(sweep_file, "%0d %.12e", code, iout);
    end
    $fclose(sweep_file);

    // full-scale step from code 0 until it stays within 0.5 LSB of code 255
    code = 8'd0;
    #(HOLD_NS);
    low = iout;
    code = 8'd255;
    #(HOLD_NS);
    high = iout;
    lsb = (high - low) / 255.0;
    code = 8'd0;
    #(HOLD_NS);
    start = $realtime;
    last_outside = start;
    code = 8'd255;
    while ($realtime < start + HOLD_NS) begin
      #0.1;
      if (iout < high - 0.5 * lsb || iout > high + 0.5 * lsb) last_outside = $realtime;
    end
    $display("model_settle_ns = %.4f", last_outside - start);

    // full-scale change while IOUT moves from 0.5 V to 1.0 V
    iout_voltage = 0.5;
    #(HOLD_NS);
    low = iout;
    iout_voltage = 1.0;
    #(HOLD_NS);
    high = iout;
    $display("model_fs_change_lsb = %.6f", (high - low) / 2.0e-6);
    $finish;
  end

endmodule
