// a hand-written logic top for tests/test_datasheet.py
//
// Ports
//   clk        the clock
//   code       a code, with a meaning
//              that goes on
`timescale 1ps/1ps
module ctrl (
  input  logic        clk,
  output logic [3:0]  code,
  output logic        flag
);
endmodule
