// haald_ctrl: 8-bit code register of the haald current DAC.
// D is registered on the rising edge of CLK; RST_N is an asynchronous,
// active-low reset to code 0. Nothing else.
module haald_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [7:0] D,
    output logic [7:0] Q
);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) Q <= 8'd0;
    else        Q <= D;
  end

endmodule
