// Mesh of APE elements driven by one instruction stream, each reading its four neighbours' registers.
module ape_array
  import ape_model::*;
#(
  parameter int ROWS = 16,
  parameter int COLUMNS = 16
) (
  input  logic                              clock,
  input  instruction_t                      instruction,
  input  logic [ROWS*COLUMNS*64-1:0]        pixels,       // element (row, column) at index row*COLUMNS + column
  input  logic [ROWS*COLUMNS-1:0]           flags,
  output logic [ROWS*COLUMNS*64-1:0]        readouts,
  output logic [ROWS*COLUMNS*32-1:0]        saturations
);

  registers_t registers [ROWS*COLUMNS];

  // Row 0 is the north edge and column 0 the west edge. Outside the array a neighbour reads zero.
  for (genvar row = 0; row < ROWS; row = row + 1) begin : rows
    for (genvar column = 0; column < COLUMNS; column = column + 1) begin : columns
      localparam int INDEX = row * COLUMNS + column;
      registers_t north, east, south, west;

      if (row > 0) assign north = registers[INDEX - COLUMNS];
      else assign north = '0;
      if (column < COLUMNS - 1) assign east = registers[INDEX + 1];
      else assign east = '0;
      if (row < ROWS - 1) assign south = registers[INDEX + COLUMNS];
      else assign south = '0;
      if (column > 0) assign west = registers[INDEX - 1];
      else assign west = '0;

      ape_element element (
        .clock       (clock),
        .instruction (instruction),
        .pixel       (pixels[INDEX*64 +: 64]),
        .flag_bit    (flags[INDEX]),
        .north       (north),
        .east        (east),
        .south       (south),
        .west        (west),
        .registers   (registers[INDEX]),
        .readout     (readouts[INDEX*64 +: 64]),
        .saturations (saturations[INDEX*32 +: 32])
      );
    end
  end

endmodule
