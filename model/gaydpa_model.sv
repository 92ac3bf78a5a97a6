// real-number model of the macro: amplitude and phase of the 900 MHz component at the 50 ohm load
module gaydpa_model #(
  parameter string PARAMETERS = "model.par"
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] code,
  input  logic [3:0] trim,
  input  real        carrier_phase_deg,
  output real        amplitude_v,
  output real        phase_deg
);

  localparam int SITES = 32;
  localparam int MAX_TABLES = 4;
  localparam int MAX_LEVELS = 16;
  localparam int POINTS = 256;
  localparam int SETTLE_CYCLES = 14;
  localparam int MEASURE_CYCLES = 10;
  localparam real PI = 3.14159265358979;

  // supply, match and drain
  real vpa, carrier_hz;
  real shunt_inductance, shunt_resistance, series_capacitance, load_resistance;
  real drain_capacitance, drain_conductance;

  // vg2 at each trim code; a cell's drain current against carrier phase and drain voltage, at the pick's vg2
  // for some counts of switching cells (the core rail's load), and at full code for some vg2
  real vg2_at_trim [0:15];
  int  levels, rail_tables, trim_tables;
  real table_origin_s, pick_vg2;
  real level_v [0:MAX_LEVELS-1];
  real rail_switching [0:MAX_TABLES-1];
  real trim_vg2 [0:MAX_TABLES-1];
  real rail_current_a [0:MAX_TABLES*MAX_LEVELS*POINTS-1];
  real trim_current_a [0:MAX_TABLES*MAX_LEVELS*POINTS-1];

  // solved once for each cell count and trim
  real solved_amplitude [0:32*16-1];
  real solved_phase [0:32*16-1];
  bit  solved [0:32*16-1];
  bit  loaded = 0;

  // parameter file
  function automatic real scalar(input int fd, input string expected);
    string name;
    real value;
    if ($fscanf(fd, "%s %f", name, value) != 2 || name != expected)
      $fatal(1, "%s: expected %s, read %s", PARAMETERS, expected, name);
    return value;
  endfunction

  initial begin
    int fd;
    real count;
    fd = $fopen(PARAMETERS, "r");
    if (fd == 0) $fatal(1, "cannot open %s", PARAMETERS);
    vpa = scalar(fd, "vpa");
    carrier_hz = scalar(fd, "carrier_hz");
    shunt_inductance = scalar(fd, "shunt_inductance");
    shunt_resistance = scalar(fd, "shunt_resistance");
    series_capacitance = scalar(fd, "series_capacitance");
    load_resistance = scalar(fd, "load_resistance");
    drain_capacitance = scalar(fd, "drain_capacitance");
    drain_conductance = scalar(fd, "drain_conductance");
    for (int index = 0; index < 16; index++) vg2_at_trim[index] = scalar(fd, "vg2_at_trim");
    count = scalar(fd, "points");
    if (count != POINTS) $fatal(1, "%s: %0d points a cycle, the model takes %0d", PARAMETERS, count, POINTS);
    table_origin_s = scalar(fd, "table_origin_s");
    levels = int'(scalar(fd, "levels"));
    if (levels < 2 || levels > MAX_LEVELS) $fatal(1, "%s: %0d drain levels", PARAMETERS, levels);
    for (int level = 0; level < levels; level++) begin
      level_v[level] = scalar(fd, "level_v");
      if (level > 0 && level_v[level] <= level_v[level-1]) $fatal(1, "%s: drain levels do not rise", PARAMETERS);
    end
    pick_vg2 = scalar(fd, "pick_vg2");
    rail_tables = int'(scalar(fd, "rail_tables"));
    if (rail_tables < 1 || rail_tables > MAX_TABLES) $fatal(1, "%s: %0d rail tables", PARAMETERS, rail_tables);
    for (int index = 0; index < rail_tables; index++) begin
      rail_switching[index] = scalar(fd, "switching");
      if (index > 0 && rail_switching[index] <= rail_switching[index-1]) $fatal(1, "%s: rail tables do not rise", PARAMETERS);
      for (int sample = 0; sample < levels * POINTS; sample++)
        rail_current_a[index*MAX_LEVELS*POINTS + sample] = scalar(fd, "cell_current_a");
    end
    trim_tables = int'(scalar(fd, "trim_tables"));
    if (trim_tables < 1 || trim_tables > MAX_TABLES) $fatal(1, "%s: %0d trim tables", PARAMETERS, trim_tables);
    for (int index = 0; index < trim_tables; index++) begin
      trim_vg2[index] = scalar(fd, "vg2");
      if (index > 0 && trim_vg2[index] <= trim_vg2[index-1]) $fatal(1, "%s: trim tables do not rise", PARAMETERS);
      for (int sample = 0; sample < levels * POINTS; sample++)
        trim_current_a[index*MAX_LEVELS*POINTS + sample] = scalar(fd, "cell_current_a");
    end
    begin
      string extra;
      if ($fscanf(fd, "%s", extra) == 1) $fatal(1, "%s: unread text after the last table: %s", PARAMETERS, extra);
    end
    $fclose(fd);
    foreach (solved[index]) solved[index] = 0;
    loaded = 1;
  end

  // one table's current, linear in drain voltage between levels
  function automatic real level_current(input bit rail, input int index, input int point, input real drain_v);
    int level, base;
    real share;
    level = 0;
    while (level < levels - 2 && drain_v > level_v[level+1]) level++;
    share = (drain_v - level_v[level]) / (level_v[level+1] - level_v[level]);
    base = index * MAX_LEVELS * POINTS + point;
    if (rail)
      return (1.0 - share) * rail_current_a[base + level*POINTS] + share * rail_current_a[base + (level+1)*POINTS];
    return (1.0 - share) * trim_current_a[base + level*POINTS] + share * trim_current_a[base + (level+1)*POINTS];
  endfunction

  // linear between the tables either side of a key, held at the end tables
  function automatic real across(input bit rail, input real key, input int point, input real drain_v);
    int count, index;
    real share, low, high;
    count = rail ? rail_tables : trim_tables;
    if (count == 1) return level_current(rail, 0, point, drain_v);
    index = 0;
    while (index < count - 2 && key > (rail ? rail_switching[index+1] : trim_vg2[index+1])) index++;
    low = rail ? rail_switching[index] : trim_vg2[index];
    high = rail ? rail_switching[index+1] : trim_vg2[index+1];
    share = (key - low) / (high - low);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return (1.0 - share) * level_current(rail, index, point, drain_v) + share * level_current(rail, index + 1, point, drain_v);
  endfunction

  // the rail's effect at the pick's vg2, and the move of vg2 away from the pick at full code
  function automatic real cell_current(input int cells, input real vg2, input int point, input real drain_v);
    real current;
    current = across(1, cells, point, drain_v);
    if (vg2 != pick_vg2) current += across(0, vg2, point, drain_v) - across(0, pick_vg2, point, drain_v);
    return current;
  endfunction

  // drain node, shunt inductor to vpa, series capacitor into the load
  //   C dv/dt = iL - n i_cell(t, v) - G (v - vpa) - (v - vc) / RL
  //   L diL/dt = vpa - R iL - v
  //   Cs dvc/dt = (v - vc) / RL
  task automatic derivative(input int cells, input real vg2, input int point, input real share, input real drain_v, input real inductor_a,
                            input real capacitor_v, output real drain_slope, output real inductor_slope, output real capacitor_slope);
    real load_a, current;
    load_a = (drain_v - capacitor_v) / load_resistance;
    current = cell_current(cells, vg2, point, drain_v);
    if (share > 0.0) current = (1.0 - share) * current + share * cell_current(cells, vg2, (point + 1) % POINTS, drain_v);
    drain_slope = (inductor_a - cells * current - drain_conductance * (drain_v - vpa) - load_a) / drain_capacitance;
    inductor_slope = (vpa - shunt_resistance * inductor_a - drain_v) / shunt_inductance;
    capacitor_slope = load_a / series_capacitance;
  endtask

  // settle from rest, then the load voltage's component at the carrier over whole cycles
  task automatic steady_state(input int cells, input int trim_code, output real amplitude, output real phase);
    real step, vg2, drain_v, inductor_a, capacitor_v, time_s, load_v, real_part, imaginary_part;
    real drain_k [1:4], inductor_k [1:4], capacitor_k [1:4];
    int point, offset;
    step = 1.0 / (carrier_hz * POINTS);
    vg2 = vg2_at_trim[trim_code];
    offset = int'($floor(table_origin_s / step + 0.5));
    drain_v = vpa;
    inductor_a = 0.0;
    capacitor_v = vpa;
    real_part = 0.0;
    imaginary_part = 0.0;
    for (int index = 0; index < (SETTLE_CYCLES + MEASURE_CYCLES) * POINTS; index++) begin
      point = ((index - offset) % POINTS + POINTS) % POINTS;
      derivative(cells, vg2, point, 0.0, drain_v, inductor_a, capacitor_v, drain_k[1], inductor_k[1], capacitor_k[1]);
      derivative(cells, vg2, point, 0.5, drain_v + step / 2 * drain_k[1], inductor_a + step / 2 * inductor_k[1],
                 capacitor_v + step / 2 * capacitor_k[1], drain_k[2], inductor_k[2], capacitor_k[2]);
      derivative(cells, vg2, point, 0.5, drain_v + step / 2 * drain_k[2], inductor_a + step / 2 * inductor_k[2],
                 capacitor_v + step / 2 * capacitor_k[2], drain_k[3], inductor_k[3], capacitor_k[3]);
      derivative(cells, vg2, (point + 1) % POINTS, 0.0, drain_v + step * drain_k[3], inductor_a + step * inductor_k[3],
                 capacitor_v + step * capacitor_k[3], drain_k[4], inductor_k[4], capacitor_k[4]);
      drain_v += step / 6 * (drain_k[1] + 2 * drain_k[2] + 2 * drain_k[3] + drain_k[4]);
      inductor_a += step / 6 * (inductor_k[1] + 2 * inductor_k[2] + 2 * inductor_k[3] + inductor_k[4]);
      capacitor_v += step / 6 * (capacitor_k[1] + 2 * capacitor_k[2] + 2 * capacitor_k[3] + capacitor_k[4]);
      if (index >= SETTLE_CYCLES * POINTS) begin
        time_s = (index + 1) * step;
        load_v = drain_v - capacitor_v;
        real_part += load_v * $cos(2 * PI * carrier_hz * time_s);
        imaginary_part -= load_v * $sin(2 * PI * carrier_hz * time_s);
      end
    end
    real_part *= 2.0 / (MEASURE_CYCLES * POINTS);
    imaginary_part *= 2.0 / (MEASURE_CYCLES * POINTS);
    amplitude = $sqrt(real_part * real_part + imaginary_part * imaginary_part);
    phase = $atan2(imaginary_part, real_part) * 180.0 / PI;
  endtask

  // code register and decoder flops: the cells follow a code two rising edges after it is sampled
  logic [4:0] code_sampled, cells_on;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_sampled <= '0;
      cells_on <= '0;
    end else begin
      code_sampled <= code;
      cells_on <= code_sampled;
    end

  always @(cells_on or trim or carrier_phase_deg or loaded) begin
    int key;
    real amplitude, phase;
    key = cells_on * 16 + trim;
    if (!loaded || (^{cells_on, trim}) === 1'bx) begin
      amplitude_v = 0.0;
      phase_deg = 0.0;
    end else if (cells_on == 0) begin
      amplitude_v = 0.0;
      phase_deg = carrier_phase_deg;
    end else begin
      if (!solved[key]) begin
        steady_state(cells_on, trim, amplitude, phase);
        solved_amplitude[key] = amplitude;
        solved_phase[key] = phase;
        solved[key] = 1;
      end
      amplitude_v = solved_amplitude[key];
      phase_deg = solved_phase[key] + carrier_phase_deg;
    end
  end

endmodule
