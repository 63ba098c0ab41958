// Parameters and instruction format shared by the behavioural APE model and its testbench.
package ape_model;

  // PARAMETERS
  // Currents are in amperes, times in seconds and droop rates in amperes per second

  real full_scale;
  real instruction_time;
  real coarse_offset, coarse_gain, coarse_curvature, coarse_residue;
  real fine_offset, fine_gain, fine_curvature, fine_carry;
  real read_offset, read_gain;
  real mult_write_offset, mult_write_gain;
  real mult_gain_2, mult_offset_2, mult_gain_4, mult_offset_4, mult_gain_8, mult_offset_8;
  real droop_register, droop_half, droop_multiplier;

  string file_names[$];
  real   file_values[$];
  bit    file_used[$];

  function automatic real take(input string name);
    foreach (file_names[i])
      if (file_names[i] == name) begin
        file_used[i] = 1'b1;
        return file_values[i];
      end
    $fatal(1, "parameter file: %s is missing", name);
    return 0.0;
  endfunction

  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  // Every name must be given exactly once, and a name that no equation takes is an error too, so a
  // misspelt term can never fall back to zero.
  task automatic load_parameters(input string path);
    int file, number, count;
    string line, name, text, extra;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file: cannot open %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      count = $sscanf(strip_comment(line), "%s %s %s", name, text, extra);
      if (count <= 0) continue;
      if (count != 2 || $sscanf(text, "%f%s", value, extra) != 1)
        $fatal(1, "parameter file %s, line %0d: expected a name and a number", path, number);
      foreach (file_names[i])
        if (file_names[i] == name) $fatal(1, "parameter file %s: %s is given twice", path, name);
      file_names.push_back(name);
      file_values.push_back(value);
      file_used.push_back(1'b0);
    end
    $fclose(file);

    full_scale        = take("full_scale");
    instruction_time  = take("instruction_time");
    coarse_offset     = take("coarse_offset");
    coarse_gain       = take("coarse_gain");
    coarse_curvature  = take("coarse_curvature");
    coarse_residue    = take("coarse_residue");
    fine_offset       = take("fine_offset");
    fine_gain         = take("fine_gain");
    fine_curvature    = take("fine_curvature");
    fine_carry        = take("fine_carry");
    read_offset       = take("read_offset");
    read_gain         = take("read_gain");
    mult_write_offset = take("mult_write_offset");
    mult_write_gain   = take("mult_write_gain");
    mult_gain_2       = take("mult_gain_2");
    mult_offset_2     = take("mult_offset_2");
    mult_gain_4       = take("mult_gain_4");
    mult_offset_4     = take("mult_offset_4");
    mult_gain_8       = take("mult_gain_8");
    mult_offset_8     = take("mult_offset_8");
    droop_register    = take("droop_register");
    droop_half        = take("droop_half");
    droop_multiplier  = take("droop_multiplier");

    foreach (file_names[i])
      if (!file_used[i]) $fatal(1, "parameter file %s: unknown name %s", path, file_names[i]);
    if (full_scale <= 0.0 || instruction_time < 0.0)
      $fatal(1, "parameter file %s: full_scale must be positive and instruction_time not negative", path);
  endtask

  // INSTRUCTIONS

  typedef enum logic [3:0] {
    NOP, CLEAR, RESET, IN, IMAGE, MOVE, READ, PROBE, MUL, MREAD, MPROBE, FLAG, FLAG_MAP
  } opcode_t;

  typedef struct packed {
    opcode_t     op;
    logic [2:0]  destination;
    logic [5:0]  own;           // sources, bit i for register i
    logic [5:0]  north;
    logic [5:0]  east;
    logic [5:0]  south;
    logic [5:0]  west;
    logic        old_on;        // the old half is connected
    logic        old_half;      // 0 for a, 1 for b
    logic        new_on;
    logic        new_half;
    logic [3:0]  factor;        // multiplier group 2, 4 or 8
    logic [63:0] value;         // $realtobits of the input current, or the flag level
  } instruction_t;

  typedef logic [6*64-1:0] registers_t;   // $realtobits of c[0] to c[5], c[0] lowest

endpackage
