// d_cosim (vlnggen) reorders separate ports, so the inputs share one vector
// and the outputs another: in = {clk, rst_n, code[4:0]}
module gaydpa_logic (
    input  logic [6:0]  in,
    output logic [30:0] therm
);

  logic       clk;
  logic       rst_n;
  logic [4:0] code;
  logic [4:0] code_q;

  assign clk   = in[6];
  assign rst_n = in[5];
  assign code  = in[4:0];

  code_register code_register (
      .clk   (clk),
      .rst_n (rst_n),
      .code  (code),
      .code_q(code_q)
  );

  thermometer_decoder thermometer_decoder (
      .clk  (clk),
      .rst_n(rst_n),
      .code (code_q),
      .therm(therm)
  );

endmodule
