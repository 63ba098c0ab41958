// Behavioural model of one APE, with its registers, fine halves and multiplier held as reals.
module ape_element
  import ape_model::*;
(
  input  logic         clock,       // one instruction on each rising edge
  input  instruction_t instruction,
  input  logic [63:0]  pixel,       // $realtobits of this element's image current
  input  logic         flag_bit,    // this element's bit of the flag map
  input  registers_t   north,
  input  registers_t   east,
  input  registers_t   south,
  input  registers_t   west,
  output registers_t   registers,
  output logic [63:0]  readout,     // $realtobits of the last readout
  output int           saturations
);

  // STATE

  real  c [6];     // coarse registers
  real  v [2];     // fine halves a and b
  real  m;         // multiplier
  logic flag;

  logic [5:0] written;
  logic [1:0] sampled;
  logic       multiplied;

  initial begin
    foreach (c[i]) c[i] = 0.0;
    v = '{0.0, 0.0};
    m = 0.0;
    flag = 1'b1;
    saturations = 0;
    registers = '0;
    readout = '0;
  end

  // BUS
  // Every connected memory sinks its value from the bus, and the destination sees the input current less
  // the sum of those sinks. A readout reports the negative of the same sum.

  function automatic real neighbour(input registers_t bits, input int index);
    return $bitstoreal(bits[index*64 +: 64]);
  endfunction

  // Icarus cannot index a struct member with a variable, so the masks are copied out first
  function automatic real sources_sink();
    logic [5:0] own, from_north, from_east, from_south, from_west;
    real sink = 0.0;
    {own, from_north, from_east, from_south, from_west} =
      {instruction.own, instruction.north, instruction.east, instruction.south, instruction.west};
    for (int i = 0; i < 6; i++) begin
      if (own[i])        sink += c[i];
      if (from_north[i]) sink += neighbour(north, i);
      if (from_east[i])  sink += neighbour(east, i);
      if (from_south[i]) sink += neighbour(south, i);
      if (from_west[i])  sink += neighbour(west, i);
    end
    if (instruction.old_on) sink += v[instruction.old_half];
    return sink;
  endfunction

  function automatic real group_sink(input int factor);
    case (factor)
      2: return m * (1.0 + mult_gain_2) / 2.0 + mult_offset_2;
      4: return m * (1.0 + mult_gain_4) / 4.0 + mult_offset_4;
      8: return m * (1.0 + mult_gain_8) / 8.0 + mult_offset_8;
      default: $fatal(1, "multiplier group %0d", factor);
    endcase
    return 0.0;
  endfunction

  // WRITES

  function automatic logic exceeds(input real current);
    return current > full_scale || current < -full_scale;
  endfunction

  task automatic write(input int d, input real t, input logic new_on, input logic new_half);
    real p, coarse_error;
    if (!flag) return;
    p = c[d];
    coarse_error = coarse_offset + coarse_gain * t + coarse_curvature * t * t / full_scale
                   + coarse_residue * (p - t);
    c[d] = t + coarse_error;
    written[d] = 1'b1;
    if (exceeds(t) || exceeds(c[d])) saturations++;
    if (new_on) begin
      v[new_half] = (t - c[d]) * (1.0 - fine_carry) + fine_offset + fine_gain * t
                    + fine_curvature * t * t / full_scale;
      sampled[new_half] = 1'b1;
    end
  endtask

  task automatic multiply(input real t);
    if (!flag) return;
    m = t * (1.0 + mult_write_gain) + mult_write_offset;
    multiplied = 1'b1;
    if (exceeds(t) || exceeds(m)) saturations++;
  endtask

  task automatic droop();
    for (int i = 0; i < 6; i++)
      if (!written[i]) c[i] += droop_register * instruction_time;
    for (int h = 0; h < 2; h++)
      if (!sampled[h]) v[h] += droop_half * instruction_time;
    if (!multiplied) m += droop_multiplier * instruction_time;
  endtask

  // INSTRUCTION

  always @(posedge clock) begin
    real input_current, t;

    written = '0;
    sampled = '0;
    multiplied = 1'b0;

    case (instruction.op)
      IN, PROBE: input_current = $bitstoreal(instruction.value);
      IMAGE:     input_current = $bitstoreal(pixel);
      default:   input_current = 0.0;
    endcase
    t = input_current - sources_sink();
    if (instruction.op == MREAD || instruction.op == MPROBE) t -= group_sink(instruction.factor);

    case (instruction.op)
      IN, IMAGE, MOVE, MREAD: write(instruction.destination, t, instruction.new_on, instruction.new_half);
      MUL: multiply(t);
      // A register read into the readout delivers its current at the readout's bus level, not at the level
      // of a write, so it takes the read terms that a move between registers does not
      READ: readout <= $realtobits(-t * (1.0 + read_gain) + read_offset);
      PROBE, MPROBE: readout <= $realtobits(-t);
      // The resets of the halves are not gated by the flag, unlike the writes
      CLEAR: begin
        for (int d = 0; d < 6; d++) write(d, 0.0, 1'b0, 1'b0);
        v = '{0.0, 0.0};
        sampled = '1;
      end
      RESET: begin
        v[instruction.new_half] = 0.0;
        sampled[instruction.new_half] = 1'b1;
      end
      FLAG:     flag = $bitstoreal(instruction.value) != 0.0;
      FLAG_MAP: flag = flag_bit;
      default: ;
    endcase

    if (instruction.op != FLAG && instruction.op != FLAG_MAP) droop();

    // Nonblocking, so every neighbour reads the registers as they were before this instruction
    registers <= {$realtobits(c[5]), $realtobits(c[4]), $realtobits(c[3]),
                  $realtobits(c[2]), $realtobits(c[1]), $realtobits(c[0])};
  end

endmodule
