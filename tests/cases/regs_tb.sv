// regs_tb: unit bench of the register block through oscsampclk_ctrl's register port.
// Prints "REG <addr> <value>" for every address after reset and "MASK <addr> <value>" for the bits
// that writes of one bit each set (tests/test_rtl.py compares both with the map in rtl/regs.sv's
// header), and checks here: writes of 0 read back 0, read-only words ignore writes, unmapped
// addresses read 0, N takes the whole values 12..20 even only, nsel follows N one edge later, and
// the refused or clamped settings (LOCK_EDGE above 511, NOISE_SET and NOISE_CFG past 255 together,
// run_boost 254) are refused or clamped as the map says.
`timescale 1ps/1ps
module regs_tb;
  `include "check.svh"
  `include "ctrl_dut.svh"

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

  // write d to a, read a back and check that it reads want; the check's line is what and the value
  // read, in decimal (expect_dec: "what (v)") or in hex (expect_hex: "what (reads vvvv)")
  task automatic expect_dec(input int a, input int d, input int want, input string what);
    write(a, d);
    rd(a);
    check(v == want, $sformatf("%s (%0d)", what, v));
  endtask
  task automatic expect_hex(input int a, input int d, input int want, input string what);
    write(a, d);
    rd(a);
    check(v == want, $sformatf("%s (reads %04x)", what, v));
  endtask

  int w, m;
  int ns[13]   = '{12, 14, 16, 18, 20, 13, 11, 22, 0, 44, 48, 16'hFFF4, 16'h8012};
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
      if (a >= 5'h14 && (a < 5'h18 || a > 5'h1B)) begin   // 0x18..0x1B are read-write
        rd(a);
        w = v;
        write(a, 16'hFFFF);
        rd(a);
        if (a <= 5'h17) check(v == w, $sformatf("read-only 0x%02x unchanged by a write (%0d)", a, v));
        else if (a == 5'h1C) check(v == 0, $sformatf("WDOG_CNT (read only, a write clears it) reads 0 (%0d)", v));
        else check(v == 0, $sformatf("unmapped 0x%02x reads 0 after a write", a));
      end else if (a != 5'h01) begin
        // the bits that a write of one bit each sets, every field at 0 before each
        write(5'h12, 16'h0000);                  // noise_set 0: NOISE_CFG's noise_hys takes any value
        write(5'h13, 16'h0000);                  // noise_hys 0: NOISE_SET takes 0..255
        m = 0;
        for (int b = 0; b < 16; b++) begin
          write(a, 16'h0000);
          write(a, 1 << b);
          rd(a);
          m |= v;
        end
        $display("MASK %0d %0d", a, m);
        write(a, 16'h0000);
        rd(a);
        check(v == 0, $sformatf("0x%02x reads 0 after a write of 0", a));
      end
    end
    for (int i = 0; i < 13; i++) begin
      write(5'h01, 16);
      write(5'h01, ns[i]);
      rd(5'h01);
      @(negedge clk); #1;                        // nsel is a register: one edge later
      if (i < 5)
        check(v == ns[i] && nsel == 4'(nsels[i]),
              $sformatf("N %0d accepted, nsel %04b (%04b)", ns[i], nsel, 4'(nsels[i])));
      else
        check(v == 16 && nsel == 4'b0000, $sformatf("N %0d (0x%04x) refused (reads %0d)", ns[i], ns[i], v));
    end
    // BOOST: the two fields land where the map says and reach the logic (run_boost 0x55, boost_gear 3)
    write(5'h18, 16'h0355);
    rd(5'h18);
    check(v == 16'h0355 && dut.cfg_run_boost == 8'h55 && dut.cfg_boost_gear == 3'd3,
          $sformatf("BOOST 0x0355: reads %04x, run_boost %0d, boost_gear %0d", v, dut.cfg_run_boost, dut.cfg_boost_gear));
    // run_boost 254 is stored as 255 (a run saturates at 255); 253 is kept
    expect_hex(5'h18, 16'h02FE, 16'h02FF, "BOOST 0x02FE: run_boost 254 clamped to 255");
    expect_hex(5'h18, 16'h02FD, 16'h02FD, "BOOST 0x02FD: run_boost 253 kept");
    // LOCK_EDGE: 511 taken, 512 and 0x8010 refused
    write(5'h10, 16);
    expect_dec(5'h10, 511, 511, "LOCK_EDGE 511 taken");
    expect_dec(5'h10, 512, 511, "LOCK_EDGE 512 refused");
    expect_dec(5'h10, 16'h8010, 511, "LOCK_EDGE 0x8010 refused");
    // NOISE_SET + noise_hys <= 255: with hys 8, 247 taken, 248 and 0x8090 refused; then a hys that
    // breaks it is refused whole (lag and confirm kept)
    write(5'h13, 16'h6008);                      // hys 8, lag 0, confirm 6
    expect_dec(5'h12, 247, 247, "NOISE_SET 247 with hys 8 taken");
    expect_dec(5'h12, 248, 247, "NOISE_SET 248 with hys 8 refused");
    expect_dec(5'h12, 16'h8090, 247, "NOISE_SET 0x8090 refused");
    // hys 9: 247 + 9 > 255
    expect_hex(5'h13, 16'h3109, 16'h6008, "NOISE_CFG hys 9 with set 247 refused whole");
    write(5'h12, 144);
    expect_hex(5'h13, 16'h3109, 16'h3109, "NOISE_CFG hys 9 with set 144 taken");
    // DRIFT_WIN and DRIFT_MAX reach the lock detector
    write(5'h19, 1000);
    write(5'h1A, 77);
    check(dut.cfg_drift_win == 13'd1000 && dut.cfg_drift_max == 13'd77,
          $sformatf("DRIFT_WIN 1000, DRIFT_MAX 77 reach the logic (%0d, %0d)", dut.cfg_drift_win, dut.cfg_drift_max));
    $display("MASK 1 31");                      // N: 5 bits, values checked above
    done();
  end
endmodule
