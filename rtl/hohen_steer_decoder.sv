// -----------------------------------------------------------------------------
// hohen_steer_decoder.sv : permutable row-column unit decoder
// -----------------------------------------------------------------------------

module hohen_steer_decoder (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [7:0]   code,
  input  logic [1:0]   psel,
  output logic [255:0] unit_on
);

  localparam int QUADRANTS = 4;
  localparam int ROWS      = 8;
  localparam int COLUMNS   = 8;

  // ---------------------------------------------------------------------------
  // Input register
  // ---------------------------------------------------------------------------

  logic [7:0] code_q;
  logic [1:0] psel_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q <= '0;
      psel_q <= '0;
    end else begin
      code_q <= code;
      psel_q <= psel;
    end
  end

  // ---------------------------------------------------------------------------
  // Control level and thermometers
  // ---------------------------------------------------------------------------

  logic [1:0] level;
  logic [2:0] row;
  logic [2:0] column;

  assign level  = code_q[7:6];
  assign row    = code_q[5:3];
  assign column = code_q[2:0];

  // row_full[r] and column_strobe[c] are high for r < row and c < column
  logic [6:0] row_full;
  logic [6:0] column_strobe;

  always_comb begin
    for (int k = 0; k < 7; k++) begin
      row_full[k]      = 3'(k) < row;
      column_strobe[k] = 3'(k) < column;
    end
  end

  // The current row is the first one not full. Row 7 is never full and
  // column 7 never strobed, so cell (7, 7) of the level-D quadrant stays off.
  logic [ROWS-1:0]    row_full_cell;
  logic [ROWS-1:0]    row_current;
  logic [COLUMNS-1:0] column_strobe_cell;

  assign row_full_cell      = {1'b0, row_full};
  assign row_current        = {row_full, 1'b1} & ~row_full_cell;
  assign column_strobe_cell = {1'b0, column_strobe};

  // ---------------------------------------------------------------------------
  // Pattern mux
  // ---------------------------------------------------------------------------

  logic [QUADRANTS-1:0] quadrant_full;
  logic [QUADRANTS-1:0] quadrant_partial;

  always_comb begin
    for (int q = 0; q < QUADRANTS; q++) begin
      logic [1:0] quadrant_level;
      quadrant_level      = 2'(q) + psel_q;
      quadrant_full[q]    = quadrant_level < level;
      quadrant_partial[q] = quadrant_level == level;
    end
  end

  // ---------------------------------------------------------------------------
  // Cell rule
  // ---------------------------------------------------------------------------

  logic [ROWS*COLUMNS-1:0] partial_cells;

  always_comb begin
    for (int r = 0; r < ROWS; r++) begin
      for (int c = 0; c < COLUMNS; c++) begin
        partial_cells[COLUMNS*r + c] = row_full_cell[r]
                                     | (row_current[r] & column_strobe_cell[c]);
      end
    end
  end

  always_comb begin
    for (int q = 0; q < QUADRANTS; q++) begin
      unit_on[ROWS*COLUMNS*q +: ROWS*COLUMNS] =
          {(ROWS*COLUMNS){quadrant_full[q]}}
        | ({(ROWS*COLUMNS){quadrant_partial[q]}} & partial_cells);
    end
  end

endmodule
