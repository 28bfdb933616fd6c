// -----------------------------------------------------------------------------
// hohen_steer_cosim.sv : decoder wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

// d_cosim lists each port most significant bit first, inputs in one bracket
// and outputs in the other. The ports in use are:
//
//   Port         Bits      Content
//   pins         [11]      clk
//                [10]      rst_n
//                [9:8]     psel[1:0]
//                [7:0]     code[7:0]
//   unit_on_7    [31:0]    unit_on[255:224]
//   unit_on_6    [31:0]    unit_on[223:192]
//   ...
//   unit_on_0    [31:0]    unit_on[31:0]
//
// The outputs are eight words because the vlnggen shim handles no port wider
// than 32 bits. Verilator keeps ports of one width in their declared order, so
// the output bracket runs from unit 255 down to unit 0. The cosim build checks
// the port list that vlnggen generates.

module hohen_steer_cosim (
  input  logic [11:0] pins,
  output logic [31:0] unit_on_7,
  output logic [31:0] unit_on_6,
  output logic [31:0] unit_on_5,
  output logic [31:0] unit_on_4,
  output logic [31:0] unit_on_3,
  output logic [31:0] unit_on_2,
  output logic [31:0] unit_on_1,
  output logic [31:0] unit_on_0
);

  logic [255:0] unit_on;

  hohen_steer_decoder decoder (
    .clk     (pins[11]),
    .rst_n   (pins[10]),
    .psel    (pins[9:8]),
    .code    (pins[7:0]),
    .unit_on (unit_on)
  );

  assign {unit_on_7, unit_on_6, unit_on_5, unit_on_4,
          unit_on_3, unit_on_2, unit_on_1, unit_on_0} = unit_on;

endmodule
