module code_register (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] code,
    output logic [4:0] code_q
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code_q <= '0;
    else        code_q <= code;
  end

endmodule
