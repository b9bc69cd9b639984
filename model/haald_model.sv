`timescale 1ns / 1ps

module haald_model #(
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
    parameter real TAU_NS = 27.0,
    parameter real STEP_NS = 0.5
) (
    input  logic [7:0] code,
    input  real        iout_voltage,
    output real        iout
);

  // amperes, volts and nanoseconds; an unknown code gives a NaN current
  real target;
  real current = KEEP_ALIVE;

  function automatic real not_a_number();
    real zero;
    zero = 0.0;
    return zero / zero;
  endfunction

  assign target = $isunknown(code) ? not_a_number()
                : KEEP_ALIVE
                + code[0] * SECTION0 + code[1] * SECTION1 + code[2] * SECTION2 + code[3] * SECTION3
                + code[4] * SECTION4 + code[5] * SECTION5 + code[6] * SECTION6 + code[7] * SECTION7
                + OUTPUT_CONDUCTANCE * (iout_voltage - OUTPUT_VOLTAGE);

  // first-order settling, advanced by its exact step response every STEP_NS
  always #(STEP_NS) begin
    if (target != target || current != current) current = target;
    else current = target + (current - target) * $exp(-STEP_NS / TAU_NS);
  end

  assign iout = current;

endmodule
