// noise_adjust: noise self-adjustment of the bias mode lp from the bang-bang detector's statistics.
//
// What it counts. Over a window of N_BASE = 256 active edges, N_CNT(k) is the number of edges at
// which the decision sgn equals the decision k edges earlier, for k = 1..7 at once. N_CNT(1) is
// the count of equal consecutive decisions of Jang et al., "A Noise Reconfigurable All-Digital
// Phase-Locked Loop Using a Switched Capacitor-Based Frequency-Locked Loop and a Noise Detector",
// Section IV-B (Fig. 18: the detector's output compared with its previous value, the count
// increased when they are the same, delivered after N_BASE reference cycles). Windows follow one
// another once run_i has been high for 7 edges (the history of 7 decisions is full).
// The count used, N_CNT = N_CNT(LAG), takes LAG = lag_i (1..7) or, with lag_i = 0, the window's
// own mean run length rounded: the window holds R = N_BASE - N_CNT(1) reversals, so runs are
// N_BASE / R long on average, and LAG = 1 + (the number of k in 1..6 with (2k + 1) R <= 2 N_BASE)
// (R = 0: LAG = 7). cnt_o is the N_CNT of the last complete window, lag_o its LAG.
//
// Why it tells the limit cycle from DCO noise. Without noise a bang-bang loop settles into a limit
// cycle whose runs are set by the loop latency: runs of L equal decisions, so the decision L
// edges earlier is the opposite one and N_CNT(L) is 0; Section IV-B's case is the alternating one,
// L = 1, where N_CNT(1) = 0. DCO noise that moves the phase by more than half the limit cycle's
// amplitude, Phi_lmt / 2 (eq. (39)), breaks the pattern; dominated by random noise the decisions
// approach a fair coin (mean run 2), N_CNT -> N_BASE / 2. A fixed lag of 1 reads a limit cycle of
// longer runs as noise: the real-number loop of tb/tb.sv, noiseless, ran in runs of 3 to 6 and
// gave N_CNT(1) = 196 of 256 (docs/failures/noise-adjust-limit-cycle-count.md), where
// N_CNT(4) was 38 to 44; the mean run length picks that lag by itself.
// Section IV-B relates the count to the jitter and the loop gain:
//   eq. (47): sigma_PLL,C = (Phi_lmt T_REF / 4 pi) / (sqrt(2) erfinv(1 - 2 N_CNT / N_BASE))
//   eq. (48): sigma_PLL,C = K_P T_REF (C_u / C_SW) / (2 sqrt(2) erfinv(1 - 2 N_CNT / N_BASE))
//   eq. (49): f_u = G erfinv(1 - 2 N_CNT / N_BASE) / (pi sqrt(pi) T_REF)
// All three are monotonic in N_CNT over [0, N_BASE / 2): a larger count is a larger jitter and a
// smaller detector gain G / sqrt(2 pi sigma^2), hence a lower bandwidth. So comparing N_CNT with
// a count setpoint compares the estimated jitter with its setpoint; set_i holds the count that
// eq. (48) gives at the jitter setpoint sigma_set:
//   N_SET = (N_BASE / 2) (1 - erf(K_P T_REF (C_u / C_SW) / (2 sqrt(2) sigma_set))).
// The count moves only once the noise reaches about Phi_lmt / 2: below that the jitter is the
// limit cycle's, the count stays low, and the low-power mode costs nothing.
//
// How the decision is made, at the end of each complete window that is not discarded: the
// window lies beyond the threshold of the present mode when
//   N_CNT > set_i + hys_i while lp = 1  (the jitter is above the setpoint: step to the low-noise mode 0)
//   N_CNT < set_i - hys_i while lp = 0  (the jitter is below it: step to the low-power mode 1)
// (set_i - hys_i is no threshold when set_i <= hys_i). lp steps at the end of the CONFIRM-th
// window in a row that lies beyond it, CONFIRM = confirm_i (1..7, 0 acts as 1); a window inside
// the band, or beyond the other mode's threshold, restarts the count. The window after a step is
// discarded (the bias and the FLL settle in the new mode) and does not count towards the next.
// Why several windows: one window's count spreads from window to window (standard deviation 10.6
// to 13.2 of 256 at the budget's estimated noise in the loop model, more than the hysteresis 8),
// so with the reset settings a single window read below set - hys = 136 by chance in 0.4 to
// 0.7 % of the windows at lp = 0 (once in 150 to 260), and each such step kicked the phase by
// ns, a cycle slip (docs/failures/noise-adjust-spurious-steps.md). k windows in a row are beyond
// by chance with about p^k a window if the windows are independent; the reset value of CONFIRM
// and its reasons are in rtl/regs.sv. The cost is the response time: a lasting change of the
// noise is followed after k to k + 1 windows of 256 edges (the first partly before the change)
// when none of them reads inside the band, 6.1 to 7.2 us with the reset k = 6 at 250 MHz, against 1 to 2
// windows with k = 1; a window inside the band starts the k again.
// The hysteresis must cover the change of the count that one mode change makes, or the search
// toggles: the DCO noise falls with the bias current (Section IV-C), and the DCO's share of the
// jitter goes as the square of the DCO noise (eq. (44)).
// load_i (priority): lp = lp_init_i (the register's mode) and the statistics and the window count
// of the confirmation clear; run_i = 0: the same clear, lp holds.
`timescale 1ps/1ps
module noise_adjust #(
  parameter int N_BASE = 256
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       sgn_i,       // detector decision of this edge
  input  logic       run_i,       // the loop is locked and the search is enabled
  input  logic       load_i,      // lp = lp_init_i
  input  logic       lp_init_i,
  input  logic [8:0] set_i,       // setpoint of N_CNT
  input  logic [7:0] hys_i,       // hysteresis of N_CNT
  input  logic [2:0] lag_i,       // lag of the compared decision, 1..7; 0: the mean run length
  input  logic [2:0] confirm_i,   // windows in a row beyond a threshold before a step, 1..7; 0 acts as 1
  output logic       lp_o,        // 1 = low-power mode
  output logic [8:0] cnt_o,       // N_CNT of the last complete window
  output logic [2:0] lag_o        // the lag it was counted at
);
  localparam int CNT_W = $clog2(N_BASE + 1);
  localparam int LAGS  = 7;

  logic [LAGS-1:0]  hist_q;       // hist_q[k] = the decision k + 1 edges earlier
  logic [2:0]       fill_q;       // decisions held in hist_q, up to LAGS
  logic [CNT_W-1:0] win_q;
  logic [CNT_W-1:0] ncnt_q [LAGS];
  logic [CNT_W-1:0] ncnt_now [LAGS];
  logic [8:0]       last_q;
  logic [2:0]       last_lag_q;
  logic             skip_q, lp_q;
  logic [2:0]       conf_q;       // complete windows in a row beyond the present mode's threshold

  logic             have, window_end;
  logic [CNT_W-1:0] reversals;
  logic [2:0]       lag_auto, lag;
  logic [CNT_W-1:0] ncnt_sel;
  logic [9:0]       upper, count10;
  logic             lower_ok, beyond, confirmed;
  logic [2:0]       confirm;

  assign have       = (fill_q == 3'(LAGS));
  assign window_end = have && (win_q == CNT_W'(N_BASE - 1));
  always_comb begin
    for (int k = 0; k < LAGS; k++) ncnt_now[k] = ncnt_q[k] + CNT_W'(sgn_i == hist_q[k]);
  end

  // lag: fixed, or the window's mean run length N_BASE / R rounded (R reversals)
  assign reversals = CNT_W'(N_BASE) - ncnt_now[0];
  always_comb begin
    lag_auto = 3'd1;
    for (int k = 1; k < LAGS; k++)
      if ((2 * k + 1) * int'(reversals) <= 2 * N_BASE) lag_auto = lag_auto + 3'd1;
  end
  assign lag      = (lag_i == '0) ? lag_auto : lag_i;
  assign ncnt_sel = ncnt_now[lag - 3'd1];
  assign count10  = 10'(ncnt_sel);
  assign upper    = {1'b0, set_i} + {2'b00, hys_i};
  assign lower_ok = ({1'b0, set_i} > {2'b00, hys_i}) &&
                    (count10 < ({1'b0, set_i} - {2'b00, hys_i}));
  // the threshold that steps the present mode: above set + hys in lp 1, below set - hys in lp 0
  assign beyond    = lp_q ? (count10 > upper) : lower_ok;
  assign confirm   = (confirm_i == '0) ? 3'd1 : confirm_i;
  // this window is the confirm-th in a row beyond it (conf_q + 1 <= 7: a count that reaches
  // confirm steps and clears, and a lower confirm_i written meanwhile steps at the next one)
  assign confirmed = ({1'b0, conf_q} + 4'd1) >= {1'b0, confirm};

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q     <= '0;
      fill_q     <= '0;
      win_q      <= '0;
      for (int k = 0; k < LAGS; k++) ncnt_q[k] <= '0;
      last_q     <= '0;
      last_lag_q <= 3'd1;
      skip_q     <= 1'b0;
      conf_q     <= '0;
      lp_q       <= 1'b0;
    end else if (load_i || !run_i) begin
      hist_q <= '0;
      fill_q <= '0;
      win_q  <= '0;
      for (int k = 0; k < LAGS; k++) ncnt_q[k] <= '0;
      skip_q <= 1'b0;
      conf_q <= '0;
      if (load_i) lp_q <= lp_init_i;
    end else begin
      hist_q <= {hist_q[LAGS-2:0], sgn_i};
      if (!have) begin
        fill_q <= fill_q + 3'd1;
      end else if (window_end) begin
        win_q      <= '0;
        for (int k = 0; k < LAGS; k++) ncnt_q[k] <= '0;
        last_q     <= 9'(ncnt_sel);
        last_lag_q <= lag;
        if (skip_q) begin
          skip_q <= 1'b0;
        end else if (beyond && confirmed) begin
          lp_q   <= !lp_q;
          skip_q <= 1'b1;
          conf_q <= '0;
        end else if (beyond) begin
          conf_q <= conf_q + 3'd1;
        end else begin
          conf_q <= '0;
        end
      end else begin
        win_q <= win_q + 1'b1;
        for (int k = 0; k < LAGS; k++) ncnt_q[k] <= ncnt_now[k];
      end
    end
  end

  assign lp_o  = lp_q;
  assign cnt_o = last_q;
  assign lag_o = last_lag_q;
endmodule
