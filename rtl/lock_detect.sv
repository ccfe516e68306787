// lock_detect: lock and loss of lock from the bang-bang detector's decisions and the integral code.
//
// Locked, a bang-bang loop dithers about its best code: the decision reverses every few cycles,
// ups and downs balance (the integral code moves ki per decision, so a steady integral means as
// many ups as downs), and the integral code stays within a few LSB, clear of the ends of the fine
// range. A frequency error shows as a long run, an unbalanced window and a drifting integral
// (sgn = 1 in 9 of 10 cycles: 0.8 W of imbalance in a window of W cycles). A persistent bias of
// the decisions is a phase that drifts: at the tracking gain ki1 = 4/256 LSB the integral code of
// decisions 70 % one-sided moves only 1.6 LSB in two 128-cycle windows, inside the wander limit,
// so the integral's spread cannot tell it; the decisions' balance can: it is judged over the pair
// of windows that claims lock, and, while locked, as the signed drift over long drift windows.
//
// Inputs: up_i and integ_i are registered copies (oscsampclk_ctrl) of the detector's decision and
// of the loop filter's integral code, one edge old: no path from sgn reaches these statistics
// within the edge that samples sgn.
// Windows of W = max(win_i, 2) active edges follow one another from the edge run_i rises. At each
// edge the statistics take in up_i and integ_i:
//   run      length of the current run of equal decisions (runs continue across windows)
//   longest  longest run seen in the window
//   ups      decisions up = 1 in the window;  imbalance = 2 ups - W = ups - downs (signed)
//   lo, hi   least and greatest integral code in the window
// A window is good when longest <= run_max_i, hi - lo <= wander_i, lo >= edge_i and
// hi <= 2^FINE_W - 1 - edge_i. lock_o rises at the end of a good window that follows a good
// window, when over both windows the spread max(hi) - min(lo) is <= wander_i and the balance
// |imbalance + previous imbalance| is <= balance_i (two good windows: 2 W cycles at least from
// the loop's closing).
// While locked, each of these is a loss of lock, at the edge it happens:
//   a run longer than run_lol_i;
//   the integral code at an end of the fine range (0 or 2^FINE_W - 1);
//   at a window's end, the window's |imbalance| greater than lol_balance_i;
//   the drift: |ups - downs| counted since the current drift window began greater than
//   drift_max_i. Drift windows of drift_win_i edges follow one another from the edge after the
//   lock claim (the count restarts at each window's end); drift_win_i = 0 judges no drift.
// A loss clears lock_o, sets lol_o and restarts the windows (two good windows to lock again);
// lol_o falls at the next lock, or in reset. run_o = run including this edge's input (the
// sequencer's boost, rtl/startup_seq.sv). run_i = 0 clears the statistics and lock_o; lol_o holds,
// but is set when drop_i is 1 (the sequencer left the loop states with lock claimed while the bias
// was set: a watchdog stop, a new N, a band re-search, a FAIL; rtl/startup_seq.sv), so a claimed
// lock is never dropped with lol at 0 but by the host's bias off or by reset.
//
// Figures (tests/cases/ctrl_tb.sv, cases lock_bias_claim and lock_bias_hold, Icarus, 2026-12-20:
// decisions driven straight into oscsampclk_ctrl, every register at its reset value but
// skip_search = 1 (lock_win 128, balance 64, drift_win 2048, drift_max 256, ki1 4); 20 fixed
// seeds a share, half of them one-sided up, half down):
//   claims in 4096 edges: 70 % one-sided 1 of 20 seeds; 75, 80 and 85 %: none. The pair's mean
//   balance is 256 (2p - 1): 102 at 70 % (2.6 sigma above 64), 128 at 75 % (4.6 sigma): 75 % is
//   the least share that never claimed. Random decisions (50 %) claim: they balance.
//   held lock (claimed on random decisions, held on them 2048 to 4095 edges with no loss in 20
//   of 20 seeds, then one-sided): dropped after 1093 to 2785 edges at 60 %, 465 to 1220 at 70 %,
//   128 to 568 at 85 %. At most (drift_max + 1) / (2p - 1) edges after a drift window begins, so
//   within 2 drift_win + that at worst; a share below 1/2 + drift_max / (2 drift_win) = 56.25 %
//   may hold a lock (its drift in one window stays within drift_max on average).
// The limits against the locked loop: model/loop.py at tt, locked, 128-cycle windows
// (docs/failures/model-lock-detect-noise-dominated.md): |ups - downs| a median of 12 and a 99.9th
// percentile of 63 to 66 in one window; the balance of two windows together was not counted in
// the model (a locked loop's phase is bounded, so its decisions undo each other: it should balance
// no worse, an expectation, not a figure). drift_max 256 in 2048 edges at ki1 4 is a
// drift of the integral of 4 fine LSB in 8.2 us. tb/tb.sv (logic bench, tt, ss, ff parameters,
// seed 1) and tb/lock_time.sv (2.32, 1.81, 2.32 us at tt, ss, ff, as before the change) ran with
// these limits; the drift of a locked loop over many drift windows was not counted.
// History: with the balance judged per window (80 of 128) and no drift judgment, decisions 70,
// 80 and 82 % one-sided claimed lock in 20 of 20 seeds and 85 % held a claimed lock for 4239
// edges; the wander limit of 6 LSB never rejected them.
`timescale 1ps/1ps
module lock_detect #(
  parameter int FINE_W = 10
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              run_i,          // loop closed; 0 clears the statistics and lock_o
  input  logic              drop_i,         // the sequencer dropped a claimed lock (sets lol_o)
  input  logic              up_i,           // detector decision of the previous edge (registered)
  input  logic [FINE_W-1:0] integ_i,        // integral code after the previous edge (registered)
  input  logic [7:0]        win_i,          // window length, cycles
  input  logic [7:0]        run_max_i,      // longest run in a good window
  input  logic [7:0]        run_lol_i,      // a run longer than this, locked, is a loss
  input  logic [7:0]        balance_i,      // |ups - downs| over a good pair of windows
  input  logic [7:0]        lol_balance_i,  // |ups - downs| in a window, locked, above which: loss
  input  logic [FINE_W-1:0] wander_i,       // integral spread over two good windows
  input  logic [FINE_W-1:0] edge_i,         // margin of the integral code from the ends
  input  logic [12:0]       drift_win_i,    // drift window, edges (0: no drift judgment)
  input  logic [12:0]       drift_max_i,    // |ups - downs| in a drift window, locked: loss above
  output logic              lock_o,
  output logic              lol_o,
  output logic [7:0]        run_o           // run of equal decisions up to this edge's input
);
  localparam logic [FINE_W-1:0] FINE_MAX = '1;

  logic [7:0]         wcnt_q, run_q, longest_q, ups_q;
  logic               last_q, have_q;
  logic [FINE_W-1:0]  lo_q, hi_q, plo_q, phi_q;
  logic signed [9:0]  pimb_q;
  logic               good_q, lock_q, lol_q;
  logic [12:0]        dcnt_q;
  logic signed [13:0] dsum_q;

  logic [7:0]         w_len, run_now, longest_now, ups_now;
  logic [FINE_W-1:0]  lo_now, hi_now, span_lo, span_hi;
  logic signed [9:0]  imbalance;
  logic signed [10:0] pair_imb;
  logic [10:0]        pair_bal;
  logic [8:0]         balance;
  logic signed [13:0] dsum_now;
  logic [13:0]        drift;
  logic               window_end, window_good, pair_good, at_end, loss, drift_loss, drift_end;

  assign w_len       = (win_i < 8'd2) ? 8'd2 : win_i;
  assign run_now     = (have_q && up_i == last_q) ? ((run_q == '1) ? run_q : run_q + 1'b1) : 8'd1;
  assign longest_now = (run_now > longest_q) ? run_now : longest_q;
  assign ups_now     = ups_q + 8'(up_i);
  assign lo_now      = (integ_i < lo_q) ? integ_i : lo_q;
  assign hi_now      = (integ_i > hi_q) ? integ_i : hi_q;
  assign imbalance   = $signed({1'b0, ups_now, 1'b0}) - $signed({2'b00, w_len});
  assign balance     = imbalance[9] ? 9'(-imbalance) : imbalance[8:0];
  assign pair_imb    = 11'(imbalance) + 11'(pimb_q);
  assign pair_bal    = pair_imb[10] ? 11'(-pair_imb) : pair_imb;
  assign window_end  = (wcnt_q >= w_len - 8'd1);   // >=: a shorter win_i written mid-window
  assign window_good = (longest_now <= run_max_i) && ((hi_now - lo_now) <= wander_i) &&
                       (lo_now >= edge_i) && (hi_now <= FINE_MAX - edge_i);
  assign span_lo     = (plo_q < lo_now) ? plo_q : lo_now;
  assign span_hi     = (phi_q > hi_now) ? phi_q : hi_now;
  assign pair_good   = window_good && good_q && ((span_hi - span_lo) <= wander_i) &&
                       (pair_bal <= {3'b000, balance_i});
  assign at_end      = (integ_i == '0) || (integ_i == FINE_MAX);
  // the drift: the signed balance of the decisions since the drift window began (locked only)
  assign dsum_now    = dsum_q + (up_i ? 14'sd1 : -14'sd1);
  assign drift       = dsum_now[13] ? 14'(-dsum_now) : dsum_now;
  assign drift_end   = (dcnt_q >= drift_win_i - 13'd1);
  assign drift_loss  = (drift_win_i != '0) && (drift > {1'b0, drift_max_i});
  assign loss        = lock_q && ((run_now > run_lol_i) || at_end || drift_loss ||
                                  (window_end && balance > {1'b0, lol_balance_i}));

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wcnt_q    <= '0;
      run_q     <= '0;
      longest_q <= '0;
      ups_q     <= '0;
      last_q    <= 1'b0;
      have_q    <= 1'b0;
      lo_q      <= '1;
      hi_q      <= '0;
      plo_q     <= '1;
      phi_q     <= '0;
      pimb_q    <= '0;
      good_q    <= 1'b0;
      lock_q    <= 1'b0;
      lol_q     <= 1'b0;
      dcnt_q    <= '0;
      dsum_q    <= '0;
    end else if (!run_i) begin
      wcnt_q    <= '0;
      run_q     <= '0;
      longest_q <= '0;
      ups_q     <= '0;
      have_q    <= 1'b0;
      lo_q      <= '1;
      hi_q      <= '0;
      good_q    <= 1'b0;
      lock_q    <= 1'b0;
      dcnt_q    <= '0;
      dsum_q    <= '0;
      if (drop_i) lol_q <= 1'b1;
    end else begin
      last_q <= up_i;
      have_q <= 1'b1;
      run_q  <= run_now;
      // the drift window runs while locked, from the edge after the lock claim
      if (!lock_q || loss || drift_end) begin
        dcnt_q <= '0;
        dsum_q <= '0;
      end else begin
        dcnt_q <= dcnt_q + 1'b1;
        dsum_q <= dsum_now;
      end
      if (loss) begin
        // restart the windows from the next edge
        wcnt_q    <= '0;
        longest_q <= '0;
        ups_q     <= '0;
        lo_q      <= '1;
        hi_q      <= '0;
        good_q    <= 1'b0;
        lock_q    <= 1'b0;
        lol_q     <= 1'b1;
      end else if (window_end) begin
        wcnt_q    <= '0;
        longest_q <= '0;
        ups_q     <= '0;
        lo_q      <= '1;
        hi_q      <= '0;
        plo_q     <= lo_now;
        phi_q     <= hi_now;
        pimb_q    <= imbalance;
        if (!lock_q && pair_good) begin
          lock_q <= 1'b1;
          lol_q  <= 1'b0;
          good_q <= 1'b0;
        end else begin
          good_q <= window_good && !lock_q;
        end
      end else begin
        wcnt_q    <= wcnt_q + 1'b1;
        longest_q <= longest_now;
        ups_q     <= ups_now;
        lo_q      <= lo_now;
        hi_q      <= hi_now;
      end
    end
  end

  assign run_o  = run_now;
  assign lock_o = lock_q;
  assign lol_o  = lol_q;
endmodule
