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
