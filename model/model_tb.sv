// drives the model from a stimulus file, one line 'code trim carrier_phase_deg' a clock cycle launched just after
// the rising edge, and writes 'cycle K amplitude A phase P' at the middle of each cycle
module model_tb;
  string parameters, stimulus, results;
  logic clk = 0, rst_n = 0;
  logic [4:0] code = '0;
  logic [3:0] trim = '0;
  real carrier_phase_deg = 0.0, amplitude_v, phase_deg;

  gaydpa_model #(.PARAMETERS("model.par")) model (.clk, .rst_n, .code, .trim, .carrier_phase_deg, .amplitude_v, .phase_deg);

  // 45 MHz
  always #11.111 clk = ~clk;

  initial begin
    int input_file, output_file, cycle, code_value, trim_value;
    real phase_value;
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("results=%s", results))
      $fatal(1, "give +stimulus=FILE and +results=FILE");
    input_file = $fopen(stimulus, "r");
    output_file = $fopen(results, "w");
    if (input_file == 0 || output_file == 0) $fatal(1, "cannot open %s or %s", stimulus, results);

    @(negedge clk) rst_n = 1;
    cycle = 0;
    while ($fscanf(input_file, "%d %d %f", code_value, trim_value, phase_value) == 3) begin
      @(posedge clk) #1;
      if (code_value < 0 || code_value > 31 || trim_value < 0 || trim_value > 15) $fatal(1, "stimulus line %0d out of range", cycle);
      code = code_value;
      trim = trim_value;
      carrier_phase_deg = phase_value;
      @(negedge clk) $fdisplay(output_file, "cycle %0d amplitude %.9g phase %.9g", cycle, amplitude_v, phase_deg);
      cycle++;
    end
    if (!$feof(input_file)) $fatal(1, "unreadable stimulus line %0d", cycle);
    $fclose(output_file);
    $finish;
  end
endmodule
