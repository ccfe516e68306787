// startup_seq: the start-up sequencer of the oscsampclk logic.
//
// States (state_o, 3 bits; all eight codes are states):
//   0 OFF     bias off (en = 0): the reset state, and whenever en_i = 0 (FAIL too); for one edge
//             with the bias kept on after a restart (restart_i: a new N); for max(wd_off_i, 8)
//             edges with the bias off after a watchdog stop (below)
//   1 SETTLE  bias on, FLL settle for settle_i cycles (0: no SETTLE edge); codes: the first trial's
//             (band 4, fine mid-code 512) or, with skip_search_i, the preset (band_preset_i,
//             fine_preset_i). skip_search_i is read once, at the edge that leaves OFF (skip_q):
//             a later write acts at the next start
//   2 WAIT    a band-search trial's codes settle: max(srch_wait_i, 1) cycles
//   3 COUNT   the trial counts the decisions up = 1 over max(srch_win_i, 1) cycles
//   4 PRESET  the preset codes are loaded at its first edge and held for max(hold_i, 1) cycles:
//             the loop's first update comes exactly that many cycles after the codes were loaded
//   5 ACQ     loop closed (dlf run), lock detector running
//   6 LOCKED  lock claimed; the noise search runs (noise_adjust)
//   7 FAIL    codes frozen, no lock detection, no lock claimed; cal_fail = 1 in every FAIL (the
//             pin), its cause apart: reach_fail = 1 (the target out of reach: the band search's
//             end check, a second re-search; en stays 1, the ring runs at the frozen codes and is
//             watched) or wd_fail = 1 (the DCO stopped once more after wd_tries_i watchdog
//             restarts, or stopped in a FAIL of the target out of reach; en = 0 then); left by
//             en_i = 0 (to OFF, both causes cleared: en back to 1 starts again), by restart_i, or
//             by reset
// Each state's duration counts active edges (falling edges of clk) at which the state stands.
//
// Band search (binary, on the Csw MSBs; band 0 fastest .. band 7 slowest). A trial sets a band and
// a fine code, waits, then counts up over the window: with a frequency error the bang-bang
// detector says mostly one thing (cells/bbpfd.sp: mostly 1 = the feedback is slower = the DCO is
// too slow at these codes); the trial's verdict is slow when 2 * ups > window, fast otherwise.
//   trials 0..2, fine at mid-code 512: the successive approximation of bits 2, 1, 0 of the band:
//     trial band = res | bit; slow -> the target needs less capacitance, a LOWER band: the bit
//     stays 0; fast -> res = trial band. After these, res is the slowest band that is still too
//     fast at mid-code (or 0 if none is): the target lies between res and res + 1 at mid-code.
//   trial 3 (choose), band res at fine srch_fine_i (mid-code plus half a band step): slow -> the
//     target is nearer res's mid-code: band c = res; fast -> c = res + 1 (7 stays 7).
//   trial 4 (end check), only when c is 0 or 7: band 0 at fine srch_edge_i must be fast (else the
//     target is faster than band 0 can reach), band 7 at fine 1023 - srch_edge_i must be slow
//     (else it is slower than band 7 can reach); a failed check -> FAIL.
//   Then PRESET at band c, fine mid-code.
// With skip_search_i: OFF -> SETTLE -> PRESET at band_preset_i, fine_preset_i.
// ACQ -> LOCKED when lock_i rises. Near an end: when, in ACQ or LOCKED, the integral code stands
// within edge_i of 0 or of 1023 (edge_i: the lock detector's margin, LOCK_EDGE) for END_CYCLES =
// 256 edges in a row, the target has left (or never was in) the band's reach: the band search
// runs again from its first trial (WAIT, the search's codes; also with skip_search, whose preset
// then no longer holds). A second such re-search with no lock claimed between the two -> FAIL
// (the search keeps choosing a band whose fine range cannot hold the target). A touch of an end
// is no re-search: a bang-bang loop overshoots in acquisition, and the per-cycle loop model of
// tests/cases/loop_model.svh, from mid-code to a target at code 950 of band 7, ran the integral
// to 1023 and back. LOCKED -> ACQ when lock_i falls (a loss of lock): at that edge regear_o
// restarts the loop filter's gear 0, the integral kept (re-acquisition).
// Restart: restart_i (an accepted write that changes N, rtl/regs.sv) in any state but OFF goes to
// OFF for one edge with the bias kept on (the lock detector and the loop stop, lock falls), then
// the sequence starts as from reset with en_i = 1: the codes found for the old N do not hold the
// new one, and without the restart the loop ran the integral to a rail (cal_fail after 519 edges).
// Boost: in LOCKED with lock_i = 1, boost_o is 1 at the edge at which the current run of equal
// decisions (run_len_i, lock_detect's run length including this edge's decision, saturating at
// 255) first exceeds run_boost_i: run_len_i == run_boost_i + 1, once a run (run_boost_i = 255:
// never). At that edge the loop filter re-enters its boost gear with its counts cleared
// (rtl/dlf.sv); the state stays LOCKED and lock is left to the lock detector's own criteria.
// Why: with the prop unit alone as the tracking step, a 100 ps reference step while locked is
// turned back in one run of 120 to 150 decisions, which a 128-cycle window cannot tell from a
// frequency error (docs/failures/lock-detect-phase-step-lol.md); locked on noise alone the
// longest run in a 128-cycle window is 72 to 73 cycles at its 99.9th percentile and 95 at most
// (docs/failures/model-lock-detect-noise-dominated.md), so the reset run_boost 80 (rtl/regs.sv)
// boosts in fewer than 1 in 1000 of the model's locked windows; with 96 (above every locked run of
// the model) the step's run at ff ended unboosted below 97 and the held window saw 31 and 39 ps
// (tb/tb.sv phase_step, seeds 3 and 4).
// Watchdog: stop_i (rtl/fb_watch.sv: no feedback edge for a few reference cycles while the bias
// is on) in any state from SETTLE to LOCKED stops the DCO and starts it again: at that edge
// (wd_event_o = 1) en goes to 0 and the state to OFF, held there with en = 0 for off_len =
// max(wd_off_i, 8) edges in all (en is 0 for exactly off_len reference cycles: the ring's latch
// falls with its bias), then the sequence starts again as from reset with en_i = 1 (SETTLE, the
// band search or the preset as skip_search_i says; the codes found before are not kept: the stop
// may have come in the search). wd_tries_o counts these restarts; it clears when lock is claimed
// (ACQ -> LOCKED: the restart worked), at en_i = 0, at restart_i and at reset. A stop with
// wd_tries_o = wd_tries_i (0: no restart at all) goes to FAIL with wd_fail = 1 and en = 0 (a DCO
// that stops at every start is not started for ever) in place of a restart. In a FAIL of the
// target out of reach (reach_fail, en = 1: the ring runs at the frozen codes and clocks the ADC)
// a stop takes en to 0 and sets wd_fail too, FAIL kept (no restart: the host's en = 0 and 1
// starts again; tb/tb.sv wdog_cal_fail). OFF is not watched (en is 0 there, but at the one edge
// of OFF after restart_i, which keeps the bias on), nor is a watchdog FAIL (en = 0 there).
// cal_fail = 1 in every FAIL, so a FAIL shows on the pin whatever its cause; STATUS's reach_fail
// and wd_fail tell the cause.
// Lock dropped: whenever the sequence leaves ACQ or LOCKED with lock_i = 1 while en_i = 1 (a
// watchdog stop, restart_i, a band re-search, a FAIL), lock_drop_o is 1 at the next edge and the
// lock detector raises lol there as it clears lock (tb/tb.sv wdog_lol): a claimed lock never
// falls silently while the host has the bias set; en_i = 0 (the host's bias off) drops it and
// leaves lol as it was. Before, a stop while locked took lock to 0 with lol left at 0.
// On the real-number loop (tb/tb.sv, Icarus, model parameters tt, ss and ff, seed 1, the
// register reset values; signoff sim of the logic bench, 2026-12-21, 482 checks a corner, none
// failed): wdog_states, en fell 10 to 12 edges after the DCO model was latched in every watched
// state with either held decision, but 18 at ss in SETTLE with sgn held at 0 (latched before its
// start's first fb edge was seen: the start allowance's doubled limit, 19 at most), and stayed 0
// for 8 edges; wdog_cal_fail, en fell 11 edges after the latch in the FAIL of the target out of
// reach and stayed 0 for the 100 edges watched, FAIL kept with both causes; wdog_lol, lol rose
// with the fall of lock at a stop while locked and at a new N written while locked, and fell at
// each new lock; wdog_fail, the fourth stop a FAIL with cal_fail 1 on the pin.
// Why: with the decisions held as a stopped DCO leaves them and the watchdog blind (tb/tb.sv
// +only=wdog_blind: fb from a free-running clock, sgn held at 0 and at 1 from each state, the
// register reset values, HOLD 255 for PRESET; Icarus, model parameters tt, seed 1, 2026-12-21)
// the logic raised cal_fail, whose cause is the target out of reach, after 576 to 704 edges in
// the band search and SETTLE, 1275 in PRESET, 1020 to 1022 in acquisition, 1112 to 1159 when
// locked and 26 474 to 38 649 in acquisition's tracking gear, and never took the bias off: a
// latched ring would have stayed latched.
// Outputs are registers (en_o, band_o, reach_fail_o, wd_fail_o, lock_drop_o, wd_tries_o), the OR
// of two (cal_fail_o) or decodes of the state register (wd_event_o: of the state and stop_i).
`timescale 1ps/1ps
module startup_seq #(
  parameter int FINE_W = 10,
  parameter int BAND_W = 3
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              sgn_i,          // detector decision, registered (one edge old)
  input  logic              en_i,           // bias enable setting
  input  logic              skip_search_i,
  input  logic [9:0]        settle_i,
  input  logic [7:0]        hold_i,
  input  logic [BAND_W-1:0] band_preset_i,
  input  logic [FINE_W-1:0] fine_preset_i,
  input  logic [7:0]        srch_wait_i,
  input  logic [7:0]        srch_win_i,
  input  logic [FINE_W-1:0] srch_fine_i,
  input  logic [FINE_W-1:0] srch_edge_i,
  input  logic              lock_i,
  input  logic              restart_i,      // restart the sequence (a new N)
  input  logic [FINE_W-1:0] edge_i,         // margin from the ends of the re-search (LOCK_EDGE)
  input  logic [FINE_W-1:0] integ_i,        // integral code, registered (one edge old)
  input  logic [7:0]        run_len_i,      // run of equal decisions up to this edge (lock_detect)
  input  logic [7:0]        run_boost_i,    // a longer run, locked, boosts the loop filter
  input  logic              stop_i,         // the watchdog: no feedback edge (rtl/fb_watch.sv)
  input  logic [7:0]        wd_off_i,       // edges of en = 0 after a stop (below 8 act as 8)
  input  logic [3:0]        wd_tries_i,     // restarts before a stop is a FAIL
  output logic              en_o,
  output logic [BAND_W-1:0] band_o,
  output logic              preset_o,       // dlf: load fine_o
  output logic [FINE_W-1:0] fine_o,         // dlf: preset code
  output logic              run_o,          // dlf: loop closed
  output logic              regear_o,       // dlf: restart gear 0 at this edge
  output logic              boost_o,        // dlf: re-enter the boost gear at this edge
  output logic              lock_run_o,     // lock detector running
  output logic              noise_run_o,    // noise search running
  output logic              pre_loop_o,     // before the loop first closes (noise_adjust loads lp)
  output logic              cal_fail_o,     // FAIL, whatever its cause (the pin cal_fail)
  output logic              reach_fail_o,   // its cause: the target out of reach
  output logic              wd_fail_o,      // its cause: the DCO stopped after wd_tries_i restarts,
                                            //   or in a FAIL of the target out of reach
  output logic              lock_drop_o,    // a claimed lock was dropped at the edge before (lol)
  output logic              wd_event_o,     // the watchdog acts at this edge (a restart or the FAIL)
  output logic [3:0]        wd_tries_o,     // restarts since the last lock, bias-on, new N or reset
  output logic [2:0]        state_o
);
  typedef enum logic [2:0] {
    S_OFF = 3'd0, S_SETTLE = 3'd1, S_WAIT = 3'd2, S_COUNT = 3'd3,
    S_PRESET = 3'd4, S_ACQ = 3'd5, S_LOCKED = 3'd6, S_FAIL = 3'd7
  } state_e;

  localparam logic [FINE_W-1:0] FINE_MID  = FINE_W'(1 << (FINE_W - 1));
  localparam logic [FINE_W-1:0] FINE_MAX  = '1;
  localparam logic [BAND_W-1:0] BAND_MAX  = '1;
  localparam logic [BAND_W-1:0] BAND_MSB  = BAND_W'(1 << (BAND_W - 1));
  localparam logic [BAND_W-1:0] BAND_RESET = BAND_W'(2);
  localparam logic [2:0] T_CHOOSE = 3'd3, T_VERIFY = 3'd4;
  localparam int END_CYCLES = 256;

  state_e            state_q, state_d;
  logic [9:0]        cnt_q, cnt_d;
  logic [7:0]        ones_q, ones_d;
  logic [2:0]        trial_q, trial_d;
  logic [BAND_W-1:0] res_q, res_d, tgt_band_q, tgt_band_d, band_q, band_d;
  logic [FINE_W-1:0] tgt_fine_q, tgt_fine_d;
  logic              en_q, en_d, reach_q, reach_d, skip_q, skip_d, resrch_q, resrch_d;
  logic              woff_q, woff_d, wdfail_q, wdfail_d, drop_q, drop_d;
  logic [3:0]        tries_q, tries_d;
  logic [7:0]        off_len;
  logic              watched, wd_fire;

  logic [9:0]        cnt_next;
  logic [7:0]        ones_now, wait_len, win_len, hold_len;
  logic              slow;
  logic [BAND_W-1:0] bit_now, c_band;
  logic              near_end;

  assign cnt_next = (cnt_q == '1) ? cnt_q : cnt_q + 1'b1;
  assign wait_len = (srch_wait_i == '0) ? 8'd1 : srch_wait_i;
  assign win_len  = (srch_win_i == '0) ? 8'd1 : srch_win_i;
  assign hold_len = (hold_i == '0) ? 8'd1 : hold_i;
  assign ones_now = ones_q + 8'(sgn_i);
  assign slow     = ({1'b0, ones_now, 1'b0} > {2'b00, win_len});     // 2 * ups > window
  assign bit_now  = BAND_MSB >> trial_q;                              // trials 0..2: bit 2, 1, 0
  assign c_band   = slow ? res_q : ((res_q == BAND_MAX) ? res_q : res_q + 1'b1);
  assign near_end = (integ_i <= edge_i) || (integ_i >= FINE_MAX - edge_i);
  assign off_len  = (wd_off_i < 8'd8) ? 8'd8 : wd_off_i;
  assign watched  = (state_q != S_OFF);   // FAIL too (stop_i needs en = 1: a cal_fail FAIL)
  assign wd_fire  = stop_i && watched;

  always_comb begin
    state_d    = state_q;
    cnt_d      = cnt_next;
    ones_d     = ones_q;
    trial_d    = trial_q;
    res_d      = res_q;
    tgt_band_d = tgt_band_q;
    tgt_fine_d = tgt_fine_q;
    en_d       = en_q;
    reach_d    = reach_q;
    skip_d     = skip_q;
    resrch_d   = resrch_q;
    woff_d     = woff_q;
    wdfail_d   = wdfail_q;
    tries_d    = tries_q;
    case (state_q)
      S_OFF: begin
        reach_d  = 1'b0;
        resrch_d = 1'b0;
        if (woff_q) begin
          // after a watchdog stop: en held at 0 for off_len edges (cnt counts them from 0)
          en_d = 1'b0;
          if (cnt_next >= 10'(off_len - 8'd1)) begin
            cnt_d  = '0;
            woff_d = 1'b0;
          end
        end else if (en_i) begin
          cnt_d   = '0;
          en_d    = 1'b1;
          trial_d = '0;
          res_d   = '0;
          ones_d  = '0;
          skip_d  = skip_search_i;
          if (skip_search_i) begin
            tgt_band_d = band_preset_i;
            tgt_fine_d = fine_preset_i;
          end else begin
            tgt_band_d = BAND_MSB;
            tgt_fine_d = FINE_MID;
          end
          if (settle_i != '0)      state_d = S_SETTLE;
          else if (skip_search_i)  state_d = S_PRESET;
          else                     state_d = S_WAIT;
        end else begin
          cnt_d = '0;
        end
      end
      S_SETTLE: begin
        if (cnt_next >= settle_i) begin
          cnt_d   = '0;
          if (skip_q) state_d = S_PRESET;
          else        state_d = S_WAIT;
        end
      end
      S_WAIT: begin
        if (cnt_next >= 10'(wait_len)) begin
          cnt_d   = '0;
          ones_d  = '0;
          state_d = S_COUNT;
        end
      end
      S_COUNT: begin
        ones_d = ones_now;
        if (cnt_next >= 10'(win_len)) begin
          cnt_d     = '0;
          ones_d    = '0;
          state_d   = S_WAIT;
          if (trial_q < T_CHOOSE) begin
            // successive approximation: fast keeps the trial bit
            res_d = slow ? res_q : tgt_band_q;
            if (trial_q < T_CHOOSE - 3'd1) begin
              tgt_band_d = (slow ? res_q : tgt_band_q) | (bit_now >> 1);
              tgt_fine_d = FINE_MID;
            end else begin
              tgt_band_d = slow ? res_q : tgt_band_q;
              tgt_fine_d = srch_fine_i;
            end
            trial_d = trial_q + 3'd1;
          end else if (trial_q == T_CHOOSE) begin
            tgt_band_d = c_band;
            if (c_band == '0) begin
              tgt_fine_d = srch_edge_i;
              trial_d    = T_VERIFY;
            end else if (c_band == BAND_MAX) begin
              tgt_fine_d = FINE_MAX - srch_edge_i;
              trial_d    = T_VERIFY;
            end else begin
              tgt_fine_d = FINE_MID;
              state_d    = S_PRESET;
            end
          end else if (trial_q == T_VERIFY) begin
            // band 0 must be fast at its margin code, band 7 slow at its
            if ((tgt_band_q == '0) ? slow : !slow) begin
              state_d = S_FAIL;
              reach_d = 1'b1;
            end else begin
              tgt_fine_d = FINE_MID;
              state_d    = S_PRESET;
            end
          end else begin
            state_d = S_FAIL;   // no other trial exists
            reach_d = 1'b1;
          end
        end
      end
      S_PRESET: begin
        if (cnt_next >= 10'(hold_len)) begin
          cnt_d   = '0;
          state_d = S_ACQ;
        end
      end
      S_ACQ, S_LOCKED: begin
        // cnt counts the edges in a row with the integral code near an end
        if (near_end) begin
          if (cnt_next >= 10'(END_CYCLES)) begin
            cnt_d = '0;
            if (resrch_q) begin
              state_d = S_FAIL;
              reach_d = 1'b1;
            end else begin
              // the band search again from its first trial
              resrch_d   = 1'b1;
              trial_d    = '0;
              res_d      = '0;
              ones_d     = '0;
              tgt_band_d = BAND_MSB;
              tgt_fine_d = FINE_MID;
              state_d    = S_WAIT;
            end
          end
        end else begin
          cnt_d = '0;
        end
        if (lock_i) resrch_d = 1'b0;
        if (state_d == state_q) begin
          if (state_q == S_ACQ && lock_i) begin
            state_d = S_LOCKED;
            tries_d = '0;     // a lock claimed: the restarts worked
          end
          if (state_q == S_LOCKED && !lock_i) state_d = S_ACQ;
        end
      end
      S_FAIL: begin
        cnt_d  = '0;   // both causes held
      end
      default: begin
        state_d = S_FAIL;
        reach_d = 1'b1;
      end
    endcase
    // the watchdog: a stopped DCO while watched -> en 0 for off_len edges and a new start, or FAIL
    if (wd_fire) begin
      cnt_d    = '0;
      en_d     = 1'b0;
      resrch_d = 1'b0;
      if (state_q == S_FAIL) begin
        wdfail_d = 1'b1;   // a cal_fail FAIL's DCO stopped: the bias off, FAIL kept, both causes
      end else if (tries_q >= wd_tries_i) begin
        state_d  = S_FAIL;
        wdfail_d = 1'b1;
      end else begin
        state_d  = S_OFF;
        reach_d  = 1'b0;   // (a search's FAIL at the same edge gives way to the restart)
        woff_d   = 1'b1;
        tries_d  = tries_q + 4'd1;
      end
    end
    // a new N: OFF for one edge with the bias kept on, then the sequence from its start
    if (restart_i && state_q != S_OFF) begin
      state_d  = S_OFF;
      cnt_d    = '0;
      reach_d  = 1'b0;
      wdfail_d = 1'b0;
      tries_d  = '0;
      if (wd_fire) begin   // a stop at the same edge: its en = 0 pulse first, then the new N's start
        woff_d = 1'b1;
        tries_d = 4'd1;
      end
    end
    // bias off: back to OFF from any state (FAIL too: cal_fail and wd_fail clear in OFF)
    if (!en_i) begin
      en_d     = 1'b0;
      state_d  = S_OFF;
      cnt_d    = '0;
      reach_d  = 1'b0;
      woff_d   = 1'b0;
      wdfail_d = 1'b0;
      tries_d  = '0;
    end
    // a claimed lock dropped by the sequencer while the bias is set (a watchdog stop, a new N, a
    // band re-search, a FAIL): the lock detector raises lol at the next edge (rtl/lock_detect.sv)
    drop_d = lock_i && (state_q == S_ACQ || state_q == S_LOCKED) && en_i &&
             !(state_d == S_ACQ || state_d == S_LOCKED);
  end

  // the band output loads with the fine preset (the same edges)
  assign preset_o = (state_q == S_SETTLE) || (state_q == S_WAIT) || (state_q == S_COUNT) ||
                    (state_q == S_PRESET);
  assign band_d   = preset_o ? tgt_band_q : band_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= S_OFF;
      cnt_q      <= '0;
      ones_q     <= '0;
      trial_q    <= '0;
      res_q      <= '0;
      tgt_band_q <= BAND_RESET;
      tgt_fine_q <= FINE_MID;
      band_q     <= BAND_RESET;
      en_q       <= 1'b0;
      reach_q    <= 1'b0;
      skip_q     <= 1'b0;
      resrch_q   <= 1'b0;
      woff_q     <= 1'b0;
      wdfail_q   <= 1'b0;
      tries_q    <= '0;
      drop_q     <= 1'b0;
    end else begin
      state_q    <= state_d;
      cnt_q      <= cnt_d;
      ones_q     <= ones_d;
      trial_q    <= trial_d;
      res_q      <= res_d;
      tgt_band_q <= tgt_band_d;
      tgt_fine_q <= tgt_fine_d;
      band_q     <= band_d;
      en_q       <= en_d;
      reach_q    <= reach_d;
      skip_q     <= skip_d;
      resrch_q   <= resrch_d;
      woff_q     <= woff_d;
      wdfail_q   <= wdfail_d;
      tries_q    <= tries_d;
      drop_q     <= drop_d;
    end
  end

  assign en_o        = en_q;
  assign band_o      = band_q;
  assign fine_o      = tgt_fine_q;
  assign run_o       = (state_q == S_ACQ) || (state_q == S_LOCKED);
  assign regear_o    = (state_q == S_LOCKED) && !lock_i;
  assign boost_o     = (state_q == S_LOCKED) && lock_i &&
                       ({1'b0, run_len_i} == ({1'b0, run_boost_i} + 9'd1));
  assign lock_run_o  = run_o;
  assign noise_run_o = (state_q == S_LOCKED);
  assign pre_loop_o  = (state_q == S_OFF) || preset_o;
  assign cal_fail_o  = reach_q || wdfail_q;   // every FAIL; the causes apart below
  assign reach_fail_o = reach_q;
  assign wd_fail_o   = wdfail_q;
  assign lock_drop_o = drop_q;
  assign wd_event_o  = wd_fire;
  assign wd_tries_o  = tries_q;
  assign state_o     = state_q;
endmodule
