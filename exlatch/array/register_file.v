// Register file behaviour, the reference of the arrays' logic check
`timescale 1ns/1ps
module exlatch_register_file #(parameter WORDS = 8, BITS = 8, ADDRESS = 3) (
  input CLK, WE,
  input [ADDRESS-1:0] WA, RA,
  input [BITS-1:0] D,
  output [BITS-1:0] Q
);
  reg [BITS-1:0] stored [0:WORDS-1];

  // write the addressed word at the rising edge
  always @(posedge CLK)
    if (WE)
      stored[WA] <= D;

  // read without a clock
  assign Q = stored[RA];
endmodule

// the released arrays behave alike at either bit depth, and so does the kit-cell array
module exlatch_array_d2 (input CLK, WE, input [2:0] WA, RA, input [7:0] D, output [7:0] Q);
  exlatch_register_file #(8, 8, 3) file (CLK, WE, WA, RA, D, Q);
endmodule

module exlatch_array_d4 (input CLK, WE, input [2:0] WA, RA, input [7:0] D, output [7:0] Q);
  exlatch_register_file #(8, 8, 3) file (CLK, WE, WA, RA, D, Q);
endmodule

module exlatch_array_kit (input CLK, WE, input [2:0] WA, RA, input [7:0] D, output [7:0] Q);
  exlatch_register_file #(8, 8, 3) file (CLK, WE, WA, RA, D, Q);
endmodule
