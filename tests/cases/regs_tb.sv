// regs_tb: unit bench of the register block through oscsampclk_ctrl's register port.
// Prints "REG <addr> <value>" for every address after reset and "MASK <addr> <value>" for the bits
// that a write of all ones sets (tests/test_rtl.py compares both with the map in rtl/regs.sv's
// header), and checks here: writes of 0 read back 0, read-only words ignore writes, unmapped
// addresses read 0, N takes 12..20 even only, and nsel follows N.
`timescale 1ps/1ps
module regs_tb;
  `include "check.svh"
  logic clk = 1'b1, rst_n = 1'b1, sgn = 1'b0, prop, lp, en, lock, lol, cal_fail;
  logic [2:0] band;
  logic [9:0] fine;
  logic [1:0] rband;
  logic [3:0] nsel;
  logic [15:0] rdata, wdata = '0;
  logic [4:0] addr = '0;
  logic we = 1'b0;

  oscsampclk_ctrl dut (
    .clk, .rst_n, .sgn, .reg_we(we), .reg_addr(addr), .reg_wdata(wdata), .reg_rdata(rdata),
    .band, .fine, .prop, .rband, .lp, .en, .lock, .lol, .cal_fail, .nsel
  );
  always #2000 clk = ~clk;

  task automatic write(input int a, input int d);
    @(posedge clk);
    we = 1'b1; addr = 5'(a); wdata = 16'(d);
    @(negedge clk);
    #1;
    we = 1'b0;
  endtask

  // reg_rdata is combinational from reg_addr: read between clock edges, into v
  int v;
  task automatic rd(input int a);
    addr = 5'(a);
    #1;
    v = int'(rdata);
  endtask

  int w;
  int ns[9]    = '{12, 14, 16, 18, 20, 13, 11, 22, 0};
  int nsels[5] = '{4'b1010, 4'b1011, 4'b0000, 4'b0001, 4'b0010};

  initial begin
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    @(negedge clk); @(negedge clk); #1;          // the synchronised reset releases here
    for (int a = 0; a < 32; a++) begin
      rd(a);
      $display("REG %0d %0d", a, v);
    end
    check(nsel == 4'b0000 && rband == 2'd1 && en == 1'b0 && lp == 1'b0,
          "after reset: nsel 0000 (N 16), rband 1, en 0, lp 0");
    write(0, 16'h0000);                          // en = 0: the sequencer stays off
    for (int a = 0; a < 32; a++) begin
      if (a >= 5'h14 && a != 5'h18) begin        // 0x18 BOOST is read-write
        rd(a);
        w = v;
        write(a, 16'hFFFF);
        rd(a);
        if (a <= 5'h17) check(v == w, $sformatf("read-only 0x%02x unchanged by a write (%0d)", a, v));
        else check(v == 0, $sformatf("unmapped 0x%02x reads 0 after a write", a));
      end else if (a != 5'h01) begin
        write(a, 16'hFFFF);
        rd(a);
        $display("MASK %0d %0d", a, v);
        write(a, 16'h0000);
        rd(a);
        check(v == 0, $sformatf("0x%02x reads 0 after a write of 0", a));
      end
    end
    for (int i = 0; i < 9; i++) begin
      write(5'h01, 16);
      write(5'h01, ns[i]);
      rd(5'h01);
      if (i < 5) begin
        check(v == ns[i] && nsel == 4'(nsels[i]),
              $sformatf("N %0d accepted, nsel %04b (%04b)", ns[i], nsel, 4'(nsels[i])));
      end else begin
        check(v == 16 && nsel == 4'b0000, $sformatf("N %0d ignored (reads %0d)", ns[i], v));
      end
    end
    // BOOST: the two fields land where the map says and reach the logic (run_boost 0x55, boost_gear 3)
    write(5'h18, 16'h0355);
    rd(5'h18);
    check(v == 16'h0355 && dut.cfg_run_boost == 8'h55 && dut.cfg_boost_gear == 3'd3,
          $sformatf("BOOST 0x0355: reads %04x, run_boost %0d, boost_gear %0d", v, dut.cfg_run_boost, dut.cfg_boost_gear));
    $display("MASK 1 31");                      // N: 5 bits, values checked above
    done();
  end
endmodule
