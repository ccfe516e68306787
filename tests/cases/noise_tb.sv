// noise_tb: unit bench of rtl/noise_adjust.sv (N_BASE = 256, lags 1..7). +case= selects one case:
//   count_exact  N_CNT of seeded random decisions at the fixed lags 1 to 7 against a count kept
//                here; with lag 0 the mean run length picks the lag: alternating -> 1 (count 0),
//                1100 -> 2 (0), runs of 3 -> 3 (0), runs of 5 -> 5 (0), random -> 2 (about 128),
//                one decision -> 7 (256); the fixed lag 1 of runs of 5 counts about 205 (the
//                counts near 0 take up to 5 from the first comparisons, which meet the
//                alternating decisions that filled the history)
//   decision     lp against set 64, hys 8 (lag 1), confirm 1: steps at 55 and 73, holds at 56
//                and 72, discards the window after each step; the step at the window's last edge;
//                load and run_i = 0
//   confirm      the same thresholds with confirm 4: 3 windows below set - hys then one inside the
//                band hold lp 0, 4 in a row step it (at the 4th window's last edge); the discarded
//                window after a step does not count; in lp 1, 3 above set + hys then one below
//                set - hys (beyond the other threshold) hold, 4 above step; load and run_i = 0
//                clear a partial count; confirm 0 acts as 1, confirm 7 steps at the 7th window
`timescale 1ps/1ps
module noise_tb;
  `include "check.svh"
  logic clk = 1'b1, rst_n = 1'b1, sgn = 1'b0, run = 1'b0, load = 1'b0, lp_init = 1'b0;
  logic [8:0] set = 9'd64;
  logic [7:0] hys = 8'd8;
  logic [2:0] lag = 3'd1;
  logic [2:0] confirm = 3'd1;
  logic lp;
  logic [8:0] cnt;
  logic [2:0] lag_used;

  noise_adjust dut (
    .clk_i(clk), .rst_ni(rst_n), .sgn_i(sgn), .run_i(run), .load_i(load), .lp_init_i(lp_init),
    .set_i(set), .hys_i(hys), .lag_i(lag), .confirm_i(confirm), .lp_o(lp), .cnt_o(cnt), .lag_o(lag_used)
  );
  always #2000 clk = ~clk;

  bit s[$];                 // the decisions of this run, from the first run edge
  task automatic edge_with(input bit r, input bit l, input bit d);
    @(posedge clk);
    run = r; load = l; sgn = d;
    @(negedge clk);
    #1;
    if (r && !l) s.push_back(d);
  endtask

  // restart the statistics (load), then 7 run edges that fill the history, alternating
  task automatic start(input int lg);
    edge_with(0, 1, 0);
    lag = 3'(lg);
    s.delete();
    for (int i = 0; i < 7; i++) edge_with(1, 0, i[0]);
  endtask

  // one window of 256 comparisons at lag 1 with exactly n_equal equal decisions
  task automatic window_with(input int n_equal);
    for (int j = 0; j < 256; j++) begin
      bit prev;
      prev = s[s.size() - 1];
      edge_with(1, 0, (j < n_equal) ? prev : !prev);
    end
  endtask

  // one window (window_with), then the check that lp is want_lp and, unless want_cnt is -1, that
  // the window's count is want_cnt
  task automatic window_expect(input int n_equal, input bit want_lp, input int want_cnt, input string what);
    window_with(n_equal);
    check(lp == want_lp && (want_cnt < 0 || int'(cnt) == want_cnt), what);
  endtask

  int    plags[7]  = '{0, 0, 0, 0, 0, 0, 1};
  int    plo[7]    = '{0, 0, 0, 0, 100, 249, 200};   // the first comparisons meet the alternating fill
  int    phi[7]    = '{3, 3, 3, 5, 156, 256, 210};
  int    pused[7]  = '{1, 2, 3, 5, 2, 7, 1};
  string what[7]   = '{"alternating", "1100", "runs of 3", "runs of 5", "random", "one decision",
                       "runs of 5"};
  string name;
  int unsigned seed = 32'd777;
  int want;
  bit d;

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "noise_tb: +case= is missing");
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    if (name == "count_exact") begin
      for (int lg = 1; lg <= 7; lg++) begin
        start(lg);
        for (int w = 0; w < 3; w++) begin
          want = 0;
          for (int j = 0; j < 256; j++) begin
            edge_with(1, 0, 1'($urandom(seed)));
            seed = seed * 32'd69069 + 32'd1;
            if (s[s.size() - 1] == s[s.size() - 1 - lg]) want++;
          end
          check(int'(cnt) == want && int'(lag_used) == lg,
                $sformatf("random decisions, lag %0d, window %0d: N_CNT %0d (counted %0d)", lg, w, cnt, want));
        end
      end
      for (int p = 0; p < 7; p++) begin
        start(plags[p]);
        want = 0;
        for (int j = 0; j < 256; j++) begin
          case (p)
            0: d = j[0];
            1: d = j[1];
            2: d = ((j / 3) % 2 == 1);
            3, 6: d = ((j / 5) % 2 == 1);
            4: begin
              d = 1'($urandom(seed));
              seed = seed * 32'd69069 + 32'd1;
            end
            default: d = 1'b1;
          endcase
          edge_with(1, 0, d);
          if (s[s.size() - 1] == s[s.size() - 1 - pused[p]]) want++;
        end
        check(int'(cnt) == want && int'(lag_used) == pused[p] && int'(cnt) >= plo[p] && int'(cnt) <= phi[p],
              $sformatf("%s, lag %0d: counted at lag %0d (%0d), N_CNT %0d (counted here %0d, in %0d..%0d)",
                        what[p], plags[p], lag_used, pused[p], cnt, want, plo[p], phi[p]));
      end
    end else if (name == "decision") begin
      set = 9'd64; hys = 8'd8; lp_init = 1'b0; confirm = 3'd1;
      start(1);
      check(lp == 1'b0, "load: lp = lp_init = 0");
      window_with(0);
      check(lp == 1'b1 && cnt == 9'd0, $sformatf("count 0 < 64 - 8: lp 0 -> 1 at the window's end (cnt %0d)", cnt));
      window_expect(256, 1'b1, 256, "the window after a step is discarded (count 256, lp holds 1)");
      window_expect(72, 1'b1, 72, "count 72 = set + hys: lp holds 1");
      window_expect(73, 1'b0, 73, "count 73 > set + hys: lp 1 -> 0");
      window_expect(0, 1'b0, -1, "the window after a step is discarded (count 0, lp holds 0)");
      window_expect(56, 1'b0, 56, "count 56 = set - hys: lp holds 0");
      window_expect(55, 1'b1, 55, "count 55 < set - hys: lp 0 -> 1");
      for (int i = 0; i < 300; i++) edge_with(0, 0, 1'b0);
      check(lp == 1'b1, "run_i = 0: lp holds");
      lp_init = 1'b0;
      edge_with(0, 1, 1'b0);
      check(lp == 1'b0, "load: lp = lp_init");
      // the step happens at the window's last edge, not before
      start(1);
      for (int j = 0; j < 255; j++) edge_with(1, 0, !s[s.size() - 1]);
      check(lp == 1'b0, "no step before the 256th comparison");
      edge_with(1, 0, !s[s.size() - 1]);
      check(lp == 1'b1, "the step at the 256th comparison");
    end else if (name == "confirm") begin
      set = 9'd64; hys = 8'd8; lp_init = 1'b0; confirm = 3'd4;
      start(1);
      for (int w = 0; w < 3; w++) window_with(55);
      check(lp == 1'b0, "3 windows below set - hys: lp holds 0");
      window_expect(56, 1'b0, 56, "then one inside the band (56): lp holds 0");
      for (int w = 0; w < 3; w++) window_with(0);
      check(lp == 1'b0, "the count restarted: 3 windows below again, lp holds 0");
      for (int j = 0; j < 255; j++) edge_with(1, 0, !s[s.size() - 1]);
      check(lp == 1'b0, "the 4th window below: no step before its 256th comparison");
      edge_with(1, 0, !s[s.size() - 1]);
      check(lp == 1'b1 && cnt == 9'd0, "the 4th window in a row below set - hys: lp 0 -> 1 at its last edge");
      window_expect(256, 1'b1, -1, "the window after the step is discarded (count 256, lp holds 1)");
      for (int w = 0; w < 3; w++) window_with(73);
      check(lp == 1'b1, "the discarded window does not count: 3 windows above set + hys, lp holds 1");
      window_expect(55, 1'b1, 55, "then one below set - hys (the other threshold): lp holds 1");
      for (int w = 0; w < 3; w++) window_with(200);
      check(lp == 1'b1, "the count restarted: 3 windows above again, lp holds 1");
      window_expect(73, 1'b0, 73, "the 4th window in a row above set + hys: lp 1 -> 0");
      window_expect(0, 1'b0, -1, "the window after the step is discarded (count 0, lp holds 0)");
      // a partial count does not survive run_i = 0 or load
      for (int w = 0; w < 3; w++) window_with(0);
      for (int i = 0; i < 10; i++) edge_with(0, 0, 1'b0);
      s.delete();
      for (int i = 0; i < 7; i++) edge_with(1, 0, i[0]);
      window_expect(0, 1'b0, -1, "run_i = 0 after 3 windows below: the count cleared, one more holds lp 0");
      for (int w = 0; w < 2; w++) window_with(0);
      check(lp == 1'b0, "3 windows below since run_i rose: lp holds 0");
      window_expect(0, 1'b1, -1, "the 4th since run_i rose: lp 0 -> 1");
      lp_init = 1'b1;
      start(1);
      for (int w = 0; w < 3; w++) window_with(73);
      lp_init = 1'b1;
      start(1);
      window_expect(73, 1'b1, -1, "load after 3 windows above: the count cleared, one more holds lp 1");
      for (int w = 0; w < 3; w++) window_with(73);
      check(lp == 1'b0, "the 4th since the load: lp 1 -> 0");
      // confirm 0 acts as 1; confirm 7 steps at the 7th window
      confirm = 3'd0; lp_init = 1'b0;
      start(1);
      window_expect(55, 1'b1, -1, "confirm 0 acts as 1: one window below steps lp 0 -> 1");
      confirm = 3'd7; lp_init = 1'b0;
      start(1);
      for (int w = 0; w < 6; w++) window_with(55);
      check(lp == 1'b0, "confirm 7: 6 windows below hold lp 0");
      window_expect(55, 1'b1, -1, "confirm 7: the 7th steps lp 0 -> 1");
    end else begin
      $fatal(1, "noise_tb: no case %s", name);
    end
    done();
  end
endmodule
