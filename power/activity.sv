// -----------------------------------------------------------------------------
// activity.sv : decoder switching activity of the power bench
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module power_activity;

  // ---------------------------------------------------------------------------
  // Stimulus of benches/power.sp
  // ---------------------------------------------------------------------------

  // Every edge sits at the midpoint of the deck's 0.1 ns ramp.
  localparam real PERIOD        = 20.0;
  localparam real CLOCK_RISE    = 10.05;
  localparam real RESET_RELEASE = 15.05;
  localparam real FIRST_CODE    = 20.05;
  localparam real WINDOW_START  = 40.0;
  localparam real WINDOW_END    = 200.0;
  localparam int  CODE_COUNT    = 8;

  // first code in the top byte
  localparam logic [8*CODE_COUNT-1:0] CODES = {8'd165, 8'd74, 8'd149, 8'd42, 8'd84, 8'd169, 8'd83, 8'd167};
  localparam logic [1:0] PATTERN = 2'd0;

  logic         clk   = 1'b0;
  logic         rst_n = 1'b0;
  logic [7:0]   code  = 8'd0;
  logic [1:0]   psel  = PATTERN;
  logic [255:0] unit_on;

  hohen_steer_decoder decoder (
    .clk     (clk),
    .rst_n   (rst_n),
    .code    (code),
    .psel    (psel),
    .unit_on (unit_on)
  );

  initial begin
    #(CLOCK_RISE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #(RESET_RELEASE);
    rst_n = 1'b1;
  end

  initial begin
    #(FIRST_CODE);
    for (int k = 0; k < CODE_COUNT; k++) begin
      code = CODES[8*(CODE_COUNT-1-k) +: 8];
      #(PERIOD);
    end
  end

  // ---------------------------------------------------------------------------
  // Dump over the deck's measurement window
  // ---------------------------------------------------------------------------

  string vcd_file;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) begin
      $display("error: no +vcd=FILE given");
      $fatal(1);
    end
    #(WINDOW_START);
    $dumpfile(vcd_file);
    $dumpvars(0, decoder);
    #(WINDOW_END - WINDOW_START);
    $dumpflush;
    $finish;
  end

endmodule
