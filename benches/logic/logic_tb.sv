`timescale 1ns / 1ps

module logic_tb;

  localparam real Period = 22.222;
  localparam int RandomCycles = 4000;

  logic        clk = 1'b0;
  logic        clock_enable = 1'b1;
  logic        rst_n = 1'b0;
  logic [4:0]  code = '0;
  logic [30:0] therm;

  logic [4:0]  sampled_code = '0;
  logic [30:0] expected = '0;
  int          failures = 0;
  int          checks = 0;
  logic [31:0] random_state = 32'h1234_5678;

  gaydpa_logic dut (
      .in   ({clk, rst_n, code}),
      .therm(therm)
  );

  always #(Period / 2) if (clock_enable) clk = ~clk;

  function automatic logic [30:0] ones_below(input logic [4:0] value);
    return 31'((32'd1 << value) - 32'd1);
  endfunction

  function automatic logic [4:0] next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state[4:0];
  endfunction

  // reference pipeline
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sampled_code <= '0;
      expected     <= '0;
    end else begin
      sampled_code <= code;
      expected     <= ones_below(sampled_code);
    end
  end

  task automatic check(input logic [30:0] want, input string what);
    checks++;
    if (therm !== want) begin
      failures++;
      if (failures <= 10) $display("mismatch at %0t (%s): therm %b, expected %b", $time, what, therm, want);
    end
  endtask

  // drive the code on the falling edge and check just before the next rising edge
  task automatic run_cycle(input logic [4:0] value);
    @(negedge clk);
    check(expected, "pipeline");
    code = value;
  endtask

  task automatic latency_check(input logic [4:0] from_code, input logic [4:0] to_code);
    repeat (3) run_cycle(from_code);
    run_cycle(to_code);
    @(posedge clk);
    #1 check(ones_below(from_code), "one edge after sampling");
    @(posedge clk);
    #1 check(ones_below(to_code), "two edges after sampling");
  endtask

  initial begin
    // reset with the clock running
    repeat (3) @(negedge clk);
    check('0, "in reset");
    rst_n = 1'b1;

    // directed codes
    for (int value = 0; value < 32; value++) run_cycle(5'(value));
    for (int value = 31; value >= 0; value--) run_cycle(5'(value));
    for (int step = 0; step < 16; step++) run_cycle(step[0] ? 5'd31 : 5'd0);
    latency_check(5'd0, 5'd31);
    latency_check(5'd31, 5'd1);
    latency_check(5'd7, 5'd8);

    // random codes
    for (int cycle = 0; cycle < RandomCycles; cycle++) run_cycle(next_random());

    // asynchronous reset between edges with the clock running
    repeat (2) run_cycle(5'd31);
    @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check('0, "reset asserted, clock running");
    repeat (3) run_cycle(next_random());
    @(negedge clk);
    code = 5'd20;
    rst_n = 1'b1;
    @(posedge clk);
    #1 check('0, "first edge after reset");
    @(posedge clk);
    #1 check(ones_below(5'd20), "second edge after reset");

    // reset with the clock held still
    repeat (2) run_cycle(5'd31);
    @(negedge clk);
    clock_enable = 1'b0;
    #5 check(ones_below(5'd31), "clock stopped");
    rst_n = 1'b0;
    #1 check('0, "reset asserted, clock stopped");
    #20 rst_n = 1'b1;
    #20 check('0, "reset released, clock stopped");
    clock_enable = 1'b1;
    repeat (50) run_cycle(next_random());

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
