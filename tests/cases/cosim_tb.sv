// cosim_tb: drives benches/oscsampclk_cosim.sv as d_cosim would (clk, rst_n with a real reset
// pulse, sgn = 1, fb toggling every 1.9 ns as a running DCO's divider) with the plusargs that
// tests/test_rtl.py gives it. Prints "FIELD <plusarg>
// <register value>" for every loaded register (the test compares them with the plusargs) and
// checks the timeline of the wrapper's header: the logic's own outputs (w.dut_*) with en at edge 3
// and the preset at edge 4; the wrapper's outputs at the preset (en 1, band, fine, prop 1, lp,
// rband, flags 0) from edge 1 without an edge through the hand-over to the logic (passed through
// from edge 4), the first loop update at edge 4 + settle + hold; nsel, rband and lp at the outputs;
// upd (the logic's own) 0 up to edge 2 and toggled at every edge from edge 3.
`timescale 1ps/1ps
module cosim_tb;
  `include "check.svh"
  logic clk = 1'b1, rst_n = 1'b1, sgn = 1'b1, fb = 1'b0;
  always #1900 fb = ~fb;
  logic en, lp, rband0, rband1, band0, band1, band2, prop, lock, lol, cal_fail;
  logic fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9;
  logic nsel0, nsel1, nsel2, nsel3, upd;
  wire [9:0] fine = {fine9, fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0};
  wire [2:0] band = {band2, band1, band0};
  wire [3:0] nsel = {nsel3, nsel2, nsel1, nsel0};

  oscsampclk_cosim w (.clk, .rst_n, .sgn, .fb, .en, .lp, .rband0, .rband1, .band0, .band1, .band2,
    .fine0, .fine1, .fine2, .fine3, .fine4, .fine5, .fine6, .fine7, .fine8, .fine9,
    .prop, .lock, .lol, .cal_fail, .nsel0, .nsel1, .nsel2, .nsel3, .upd);
  always #2000 clk = ~clk;

  int n, settle, hold, b, f, kp0, rb, lpv, edge_n, first_preset, first_update, want_nsel;
  bit en_ok, start_ok, through_ok, upd_ok;
  logic upd_last;

  initial begin
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("hold=%d", hold));
    void'($value$plusargs("band=%d", b));
    void'($value$plusargs("fine=%d", f));
    void'($value$plusargs("kp0=%d", kp0));
    void'($value$plusargs("rband=%d", rb));
    void'($value$plusargs("lp=%d", lpv));
    #2100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    want_nsel = (n / 2 < 8) ? (8 + 2 + (n / 2 - 6)) : (n / 2 - 8);
    edge_n = 0; first_preset = -1; first_update = -1; en_ok = 1'b1; start_ok = 1'b1; through_ok = 1'b1;
    upd_ok = (upd === 1'b0);   // in reset
    upd_last = upd;
    for (int i = 0; i < settle + hold + 20; i++) begin
      @(negedge clk); #1;
      edge_n++;
      // the logic's own outputs
      if (edge_n == 2 && w.dut_en !== 1'b0) en_ok = 1'b0;
      if (edge_n >= 3 && w.dut_en !== 1'b1) en_ok = 1'b0;
      if (first_preset < 0 && w.dut_band == 3'(b) && w.dut_fine == 10'(f)) first_preset = edge_n;
      if (edge_n >= 4 && w.forced !== 1'b0) through_ok = 1'b0;
      if (edge_n <= 2 ? upd !== 1'b0 : upd !== ~upd_last) upd_ok = 1'b0;
      upd_last = upd;
      // the wrapper's outputs
      if (first_update < 0 && fine != 10'(f)) first_update = edge_n;
      if (first_update < 0 && !(en === 1'b1 && band === 3'(b) && prop === 1'b1 && lp === 1'(lpv) &&
                                {rband1, rband0} === 2'(rb) && nsel === 4'(want_nsel) && lock === 1'b0 && lol === 1'b0 && cal_fail === 1'b0))
        start_ok = 1'b0;
    end
    $display("FIELD band %0d", w.dut.u_regs.band_preset_q);
    $display("FIELD fine %0d", w.dut.u_regs.fine_preset_q);
    $display("FIELD rband %0d", w.dut.u_regs.rband_q);
    $display("FIELD lp %0d", w.dut.u_regs.lp_q);
    $display("FIELD noise %0d", w.dut.u_regs.noise_en_q);
    $display("FIELD noise_set %0d", w.dut.u_regs.noise_set_q);
    $display("FIELD noise_hys %0d", w.dut.u_regs.noise_hys_q);
    $display("FIELD noise_lag %0d", w.dut.u_regs.noise_lag_q);
    $display("FIELD noise_confirm %0d", w.dut.u_regs.noise_confirm_q);
    $display("FIELD dsm %0d", w.dut.u_regs.dsm_en_q);
    $display("FIELD n %0d", w.dut.u_regs.n_q);
    $display("FIELD settle %0d", w.dut.u_regs.settle_q);
    $display("FIELD hold %0d", w.dut.u_regs.hold_q);
    $display("FIELD kp0 %0d", w.dut.u_regs.kp0_q);
    $display("FIELD kp1 %0d", w.dut.u_regs.kp1_q);
    $display("FIELD ki0 %0d", w.dut.u_regs.ki0_q);
    $display("FIELD ki1 %0d", w.dut.u_regs.ki1_q);
    $display("FIELD gear0 %0d", w.dut.u_regs.gear0_q);
    $display("FIELD gear_flips %0d", w.dut.u_regs.gear_flips_q);
    $display("FIELD run_max %0d", w.dut.u_regs.run_max_q);
    $display("FIELD run_lol %0d", w.dut.u_regs.run_lol_q);
    $display("FIELD balance %0d", w.dut.u_regs.balance_q);
    $display("FIELD lol_balance %0d", w.dut.u_regs.lol_balance_q);
    $display("FIELD wander %0d", w.dut.u_regs.wander_q);
    $display("FIELD lock_edge %0d", w.dut.u_regs.lock_edge_q);
    $display("FIELD lock_win %0d", w.dut.u_regs.lock_win_q);
    $display("FIELD run_boost %0d", w.dut.u_regs.run_boost_q);
    $display("FIELD boost_gear %0d", w.dut.u_regs.boost_gear_q);
    check(en_ok, "the logic's en 0 at edge 2, 1 from edge 3");
    check(first_preset == 4, $sformatf("the logic's preset codes at edge %0d (4)", first_preset));
    check(through_ok, "the logic's outputs pass through the wrapper from edge 4");
    check(start_ok, "the wrapper's outputs at the preset from edge 1 to the first loop update, no edge at the hand-over");
    check(first_update == 4 + settle + hold, $sformatf("first loop update at edge %0d (4 + %0d + %0d)", first_update,
                                                     settle, hold));
    check(nsel == 4'(want_nsel), $sformatf("nsel %04b for N %0d", nsel, n));
    check(upd_ok, "upd 0 in reset and up to edge 2, toggled at every edge from edge 3");
    check({rband1, rband0} == 2'(rb) && lp == 1'(lpv), "rband and lp at the outputs");
    check(!lock && !lol && !cal_fail, "no lock, lol or cal_fail");
    done();
  end
endmodule
