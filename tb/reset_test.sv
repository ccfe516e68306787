// reset_test: the logic alone (oscsampclk_ctrl) in Icarus: every output bit that is unknown
// (x or z) after reset is counted.
//
// Reset waveform: rst_n is low from time 0; the 250 MHz clock starts low and rises at 2, 6 and
// 10 ns (three full cycles with their falling edges at 4, 8 and 12 ns while rst_n is low, so
// registers of either clock edge see a clock edge in reset even where they miss the level that
// is low from time 0); rst_n rises at 13 ns, between a falling and a rising edge.
// Inputs at known levels throughout: sgn = 0, fb = 0, reg_we = 0, reg_addr = 0, reg_wdata = 0.
// Samples: just before the release (12.9 ns) and one clock cycle after it (17 ns, after the
// rising edge at 14 ns and the falling edge at 16 ns). An output bit counts once if it is
// unknown at either sample.
// Prints `reset_unknown_outputs = N`, and the name of every unknown output with its value.
// Run: iverilog -g2012 -o reset_test.vvp rtl/*.sv tb/reset_test.sv && vvp -n reset_test.vvp
`timescale 1ps/1ps
module reset_test;
  logic        clk = 1'b0, rst_n = 1'b0, sgn = 1'b0, reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic [2:0]  band;
  logic [9:0]  fine;
  logic [1:0]  rband;
  logic [3:0]  nsel;
  logic        prop, upd, lp, en, lock, lol, cal_fail;

  oscsampclk_ctrl dut (
    .clk, .rst_n, .sgn, .fb(1'b0), .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .fine, .prop, .upd, .rband, .lp, .en, .lock, .lol, .cal_fail, .nsel
  );

  always #2000 clk = ~clk;

  // one bit a position: 1 where the output bit is x or z
  function automatic logic [63:0] unknown_bits();
    logic [63:0] v, u;
    v = {reg_rdata, band, fine, prop, upd, rband, lp, en, lock, lol, cal_fail, nsel};
    for (int i = 0; i < 64; i++) u[i] = (v[i] === 1'bx) || (v[i] === 1'bz);
    return u;
  endfunction

  task automatic show(string when);
    $display("reset_test: %s: reg_rdata=%b band=%b fine=%b prop=%b upd=%b rband=%b lp=%b en=%b lock=%b lol=%b cal_fail=%b nsel=%b",
             when, reg_rdata, band, fine, prop, upd, rband, lp, en, lock, lol, cal_fail, nsel);
  endtask

  localparam int NBITS = 16 + 3 + 10 + 1 + 1 + 2 + 1 + 1 + 1 + 1 + 1 + 4;   // reg_rdata .. nsel, upd after prop

  initial begin
    logic [63:0] at_release, after;
    int n;
    #12900;
    at_release = unknown_bits();
    show("before release");
    #100 rst_n = 1'b1;
    #4000;
    after = unknown_bits();
    show("one cycle after");
    n = 0;
    for (int i = 0; i < NBITS; i++) n += (at_release[i] | after[i]);
    $display("reset_test: %0d output bits checked", NBITS);
    $display("reset_unknown_outputs = %0d", n);
    $finish;
  end
endmodule
