// Testbench that runs an instruction file on a ROWS x COLUMNS array of APE models and prints every readout.
module ape_tb;
  import ape_model::*;

  parameter int ROWS = 16;
  parameter int COLUMNS = 16;
  localparam int SIZE = ROWS * COLUMNS;

  logic                clock = 1'b0;
  instruction_t        instruction;
  logic [SIZE*64-1:0]  pixels = '0;
  logic [SIZE-1:0]     flags = '1;
  logic [SIZE*64-1:0]  readouts;
  logic [SIZE*32-1:0]  saturations;
  logic                have_image = 1'b0;
  logic                have_flags = 1'b0;

  ape_array #(.ROWS(ROWS), .COLUMNS(COLUMNS)) array (
    .clock, .instruction, .pixels, .flags, .readouts, .saturations
  );

  // IMAGE AND FLAG MAP
  // One number a line, element (row, column) on line row*COLUMNS + column + 1

  task automatic load_pixels(input string path);
    int file;
    real value;
    string extra;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "image: cannot open %s", path);
    for (int i = 0; i < SIZE; i++) begin
      if ($fscanf(file, "%f", value) != 1) $fatal(1, "image %s: pixel %0d is missing or garbled", path, i);
      pixels[i*64 +: 64] = $realtobits(value);
    end
    if ($fscanf(file, "%s", extra) == 1) $fatal(1, "image %s: more than %0d pixels", path, SIZE);
    $fclose(file);
    have_image = 1'b1;
  endtask

  task automatic load_flags(input string path);
    int file, bit_value;
    string extra;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "flag map: cannot open %s", path);
    for (int i = 0; i < SIZE; i++) begin
      if ($fscanf(file, "%d", bit_value) != 1 || (bit_value != 0 && bit_value != 1))
        $fatal(1, "flag map %s: flag %0d is missing or not 0 or 1", path, i);
      flags[i] = bit_value[0];
    end
    if ($fscanf(file, "%s", extra) == 1) $fatal(1, "flag map %s: more than %0d flags", path, SIZE);
    $fclose(file);
    have_flags = 1'b1;
  endtask

  // INSTRUCTION FILE
  // op destination own north east south west old new factor value, with the sources as six-bit masks
  // (r5 first) and the halves as a, b or -

  // Icarus does not compare strings in a case statement, hence the chains of ifs
  function automatic opcode_t opcode(input string text, input int number);
    if (text == "nop")     return NOP;
    if (text == "clear")   return CLEAR;
    if (text == "reset")   return RESET;
    if (text == "in")      return IN;
    if (text == "image")   return IMAGE;
    if (text == "move")    return MOVE;
    if (text == "read")    return READ;
    if (text == "probe")   return PROBE;
    if (text == "mul")     return MUL;
    if (text == "mread")   return MREAD;
    if (text == "mprobe")  return MPROBE;
    if (text == "flag")    return FLAG;
    if (text == "flagmap") return FLAG_MAP;
    $fatal(1, "instruction %0d: unknown operation %s", number, text);
    return NOP;
  endfunction

  function automatic logic [1:0] half(input string text, input int number);
    if (text == "-") return 2'b00;
    if (text == "a") return 2'b10;
    if (text == "b") return 2'b11;
    $fatal(1, "instruction %0d: half %s", number, text);
    return 2'b00;
  endfunction

  function automatic instruction_t decode(input string line, input int number);
    instruction_t decoded;
    string op_text, old_text, new_text, extra;
    int destination, factor;
    real value;
    if ($sscanf(line, "%s %d %b %b %b %b %b %s %s %d %f %s", op_text, destination, decoded.own,
                decoded.north, decoded.east, decoded.south, decoded.west, old_text, new_text, factor,
                value, extra) != 11)
      $fatal(1, "instruction %0d is garbled: %s", number, line);
    decoded.op = opcode(op_text, number);
    decoded.destination = destination[2:0];
    {decoded.old_on, decoded.old_half} = half(old_text, number);
    {decoded.new_on, decoded.new_half} = half(new_text, number);
    decoded.factor = factor[3:0];
    decoded.value = $realtobits(value);
    if (destination < 0 || destination > 5 || (factor != 0 && factor != 2 && factor != 4 && factor != 8))
      $fatal(1, "instruction %0d: destination or factor out of range", number);
    return decoded;
  endfunction

  // RUN

  initial begin
    string path, line;
    int file, number, instructions, readout_number, total;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    load_parameters(path);
    if ($value$plusargs("image=%s", path)) load_pixels(path);
    if ($value$plusargs("flags=%s", path)) load_flags(path);
    if (!$value$plusargs("program=%s", path)) $fatal(1, "no +program=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "program: cannot open %s", path);

    number = 0;
    instructions = 0;
    readout_number = 0;
    while ($fgets(line, file)) begin
      number++;
      instruction = decode(line, number);
      if (instruction.op == IMAGE && !have_image) $fatal(1, "instruction %0d needs +image=FILE", number);
      if (instruction.op == FLAG_MAP && !have_flags) $fatal(1, "instruction %0d needs +flags=FILE", number);
      #1 clock = 1'b1;
      #1 clock = 1'b0;
      if (instruction.op == READ || instruction.op == PROBE || instruction.op == MPROBE) begin
        for (int i = 0; i < SIZE; i++)
          $display("read %0d %0d %0d %.17e", readout_number, i / COLUMNS, i % COLUMNS,
                   $bitstoreal(readouts[i*64 +: 64]));
        readout_number++;
      end
      if (instruction.op != FLAG && instruction.op != FLAG_MAP) instructions++;
    end
    $fclose(file);

    total = 0;
    for (int i = 0; i < SIZE; i++) total += saturations[i*32 +: 32];
    $display("saturations %0d", total);
    $display("done %0d", instructions);
    $finish(0);
  end

endmodule
