// div_rnm: real-number model of the divider (cells/divider.sp: tspc_div2 and three
// extended-range div23_cell), for the logic's bench.
//
// Divides the DCO clock by N = 2 * R, with R from nsel (the design's coding):
//   nsel3 = 0:  R = 8 + 4 nsel2 + 2 nsel1 + nsel0, valid for R = 8, 9, 10
//   nsel3 = 1:  R = 4 + 2 nsel1 + nsel0 (nsel2 = 0), valid for R = 6, 7
// so N = 12 .. 20 in steps of 2. Any other code, or an unknown bit, stops the simulation when it
// is read. The ratio is read at the start of each output cycle (a change of nsel acts from the
// next output edge on, as a programmable counter reloads). fb_o rises div_delay_ps (parameter
// file) after every N-th rising edge of the DCO clock and falls div_delay_ps after the (N/2)-th
// edge after that. ratio (the N in use) and cycles (output rising edges) are readable.
`timescale 1ps/1fs
module div_rnm (
  input  logic       clk_i,   // DCO clock
  input  logic [3:0] nsel,
  output logic       fb_o
);
  import rnm_pkg::*;

  real    delay_ps;
  int     ratio = 0;
  int     count = 0;
  longint cycles = 0;

  function automatic int decode(input logic [3:0] code);
    int r;
    if ($isunknown(code)) $fatal(1, "div_rnm: nsel unknown (%b) at %0t", code, $realtime);
    if (code[3]) begin
      if (code[2]) $fatal(1, "div_rnm: nsel %b outside the coding (nsel2 set with nsel3) at %0t", code, $realtime);
      r = 4 + 2 * code[1] + code[0];
    end else begin
      r = 8 + 4 * code[2] + 2 * code[1] + code[0];
    end
    if (r < 6 || r > 10) $fatal(1, "div_rnm: nsel %b gives ratio %0d, outside 12..20, at %0t", code, 2 * r, $realtime);
    return 2 * r;
  endfunction

  initial begin
    delay_ps = real_in("div_delay_ps", 0.0, 1000.0);
    fb_o = 1'b0;
  end

  always @(posedge clk_i) begin
    if (count == 0) ratio = decode(nsel);
    count++;
    if (count == ratio / 2) fb_o <= #(delay_ps) 1'b0;
    if (count == ratio) begin
      count = 0;
      cycles++;
      fb_o <= #(delay_ps) 1'b1;
    end
  end
endmodule
