// -----------------------------------------------------------------------------
// reset_bench.sv : decoder outputs from unknown inputs through reset
// -----------------------------------------------------------------------------

module reset_bench;

  localparam real PERIOD = 20.0;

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

  function automatic int unknown_bits(logic [255:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 256; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
        count++;
    return count;
  endfunction

  int after_reset;
  int after_clock;

  initial begin
    // every input unknown, clock included
    clk   = 1'bx;
    rst_n = 1'bx;
    code  = 'x;
    psel  = 'x;
    #(PERIOD);

    // reset asserted while clock, code and pattern stay unknown
    rst_n = 1'b0;
    #(PERIOD);
    after_reset = unknown_bits(unit_on);

    // Known code and pattern, moved at a falling edge as on the bench, then
    // one rising edge after the release.
    clk = 1'b0;
    #(PERIOD / 4);
    rst_n = 1'b1;
    code  = 8'd100;
    psel  = 2'd1;
    #(PERIOD / 4);
    clk = 1'b1;
    #(PERIOD / 4);
    after_clock = unknown_bits(unit_on);

    $display("unknown_after_reset = %0d", after_reset);
    $display("unknown_after_clock = %0d", after_clock);
    $display("unknown_outputs = %0d", after_reset + after_clock);
    $finish(0);
  end

endmodule
