// -----------------------------------------------------------------------------
// decoder_bench.sv : decoder against the unit order table
// -----------------------------------------------------------------------------

module decoder_bench;

  localparam int  PATTERNS = 4;
  localparam int  CODES    = 256;
  localparam int  ENTRIES  = PATTERNS * CODES;
  localparam real PERIOD   = 20.0;

  logic         clk;
  logic         rst_n;
  logic [7:0]   code;
  logic [1:0]   psel;
  logic [255:0] unit_on;

  hohen_steer_decoder dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .code    (code),
    .psel    (psel),
    .unit_on (unit_on)
  );

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // ---------------------------------------------------------------------------
  // Order table
  // ---------------------------------------------------------------------------

  // Each line is the pattern (4 bits), the code (8 bits) and unit_on[255:0].
  logic [267:0] table_entry [ENTRIES];
  string        table_path;

  task automatic load_table();
    int handle;
    if (!$value$plusargs("table=%s", table_path))
      table_path = "build/order/order.hex";
    handle = $fopen(table_path, "r");
    if (handle == 0)
      $fatal(1, "cannot open order table %s", table_path);
    $fclose(handle);

    for (int entry = 0; entry < ENTRIES; entry++)
      table_entry[entry] = '1;
    $readmemh(table_path, table_entry);

    // A short or garbled table must stop the bench, never count as a pass.
    for (int pattern = 0; pattern < PATTERNS; pattern++)
      for (int value = 0; value < CODES; value++)
        if (table_entry[CODES*pattern + value][267:256] != {4'(pattern), 8'(value)})
          $fatal(1, "order table %s has no entry for pattern %0d code %0d",
                 table_path, pattern, value);
  endtask

  function automatic logic [255:0] expected(int pattern, int value);
    return table_entry[CODES*pattern + value][255:0];
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus and check
  // ---------------------------------------------------------------------------

  int failures = 0;

  initial begin
    rst_n = 1'b0;
    code  = 8'hff;
    psel  = 2'd3;
    load_table();

    // Reset with a full-scale code at the inputs
    repeat (2) @(posedge clk);
    #1;
    if (unit_on !== '0) begin
      $display("reset: unit_on %h", unit_on);
      failures++;
    end
    @(negedge clk);
    rst_n = 1'b1;

    // Inputs change on the falling edge. Just before the next rising edge the
    // outputs must still hold the previous pair, and just after it the new one.
    for (int pattern = 0; pattern < PATTERNS; pattern++) begin
      for (int value = 0; value < CODES; value++) begin
        logic [255:0] held;
        logic         moved;
        logic         wrong;
        @(negedge clk);
        held = unit_on;
        psel = 2'(pattern);
        code = 8'(value);
        #(PERIOD / 2 - 1);
        moved = unit_on !== held;
        @(posedge clk);
        #1;
        wrong = unit_on !== expected(pattern, value);
        if ((moved || wrong) && failures < 10) begin
          if (moved)
            $display("pattern %0d code %0d: unit_on moved before the clock edge",
                     pattern, value);
          if (wrong)
            $display("pattern %0d code %0d: unit_on %h expected %h",
                     pattern, value, unit_on, expected(pattern, value));
        end
        if (moved || wrong)
          failures++;
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
