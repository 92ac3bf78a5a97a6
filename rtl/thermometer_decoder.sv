module thermometer_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  code,
    output logic [30:0] therm
);

  logic [30:0] therm_next;

  always_comb begin
    for (int i = 0; i < 31; i++) therm_next[i] = (code > 5'(i));
  end

  // every bit leaves a flop, so all cells switch on the same edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) therm <= '0;
    else        therm <= therm_next;
  end

endmodule
