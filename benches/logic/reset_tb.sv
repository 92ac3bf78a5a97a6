`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [4:0]  code = 5'd31;
  logic [30:0] therm;
  int          unknown_outputs = 0;

  gaydpa_logic dut (
      .in   ({clk, rst_n, code}),
      .therm(therm)
  );

  task automatic count_bad(input string what);
    for (int i = 0; i < 31; i++) begin
      if (therm[i] !== 1'b0) begin
        unknown_outputs++;
        $display("therm[%0d] is %b %s", i, therm[i], what);
      end
    end
  endtask

  // clk is never toggled, so only the asynchronous reset can clear the flops
  initial begin
    #10 rst_n = 1'b0;
    #10 count_bad("with reset asserted");
    rst_n = 1'b1;
    #10 count_bad("after reset released");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
