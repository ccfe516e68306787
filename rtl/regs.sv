// regs: register block of the oscsampclk logic.
//
// Port: synchronous to clk, on its FALLING edge like every register of the logic (the active edge;
// see oscsampclk_ctrl). A write takes effect at the falling edge at which reg_we_i is 1: the
// fields of reg_wdata_i at reg_addr_i are stored, the other bits of the word are ignored (but
// NDIV, LOCK_EDGE and NOISE_SET check the whole 16-bit value and refuse what has no meaning,
// NOISE_CFG its noise_hys against noise_set, and BOOST clamps run_boost 254 to 255). A write
// to a read-only or unmapped address does nothing. reg_rdata_i is combinational from reg_addr_i
// and the stored fields (no read side effects); an unmapped address reads 0; unused bits read 0.
// Addresses are 5 bits, data 16 bits. Fields are held in separate registers (name_q below), so a
// bench may also load one by hierarchical assignment (benches/oscsampclk_cosim.sv does, at the
// release of the reset, before the first active edge).
//
// Register map (reset value = the design's setting)
//  addr name        bits    field          reset  meaning
//  0x00 CTRL        [0]     en             1      bias on (the sequencer starts from reset when 1)
//                   [1]     skip_search    0      1 = no band search: FLL settle, then the preset codes
//                   [2]     dsm_en         1      delta-sigma of the integral fraction (rtl/dlf.sv)
//                   [3]     noise_en       1      noise self-adjustment of lp once locked
//                   [4]     lp             0      bias mode until the noise search steps it (1 = low power)
//                   [6:5]   rband          1      ring range band (cells/ring5.sp)
//  0x01 NDIV        [4:0]   n              16     ratio N: a write of the whole 16-bit value 12, 14, 16,
//                                                 18 or 20 is taken, any other value is refused (N
//                                                 kept); drives nsel through a register
//                                                 (oscsampclk_ctrl); a taken write that changes N
//                                                 restarts the sequence (rtl/startup_seq.sv)
//  0x02 PRESET      [9:0]   fine_preset    512    preset fine code (search skipped)
//                   [12:10] band_preset    2      preset band (search skipped)
//  0x03 KP          [5:0]   kp0            48     first acquisition gear's proportional step, fine LSB
//                                                 (halved each gear, rtl/dlf.sv)
//                   [13:8]  kp1            0      tracking gear's proportional step, fine LSB (0: the
//                                                 prop unit alone is the tracking step)
//  0x04 KI0         [9:0]   ki0            1023   first acquisition gear's integral step, 1/256 fine LSB
//  0x05 KI1         [9:0]   ki1            4      tracking gear's integral step, 1/256 fine LSB
//  0x06 GEAR0       [9:0]   gear0          500    cycles in each acquisition gear at most
//  0x07 GEARFLIPS   [7:0]   gear_flips     4      reversals of the decision that end an acquisition
//                                                 gear earlier
//  0x08 SETTLE      [9:0]   settle         64     cycles of FLL settle after the bias comes on (0 = none)
//  0x09 HOLD        [7:0]   hold           2      cycles the preset codes are held before the loop
//                                                 closes (0 acts as 1)
//  0x0A SEARCH      [7:0]   srch_wait      64     band search: cycles a trial's codes settle (0 acts as 1)
//                   [15:8]  srch_win       64     band search: cycles whose decisions a trial counts
//                                                 (0 acts as 1)
//  0x0B SRCH_FINE   [9:0]   srch_fine      849    fine code of the choosing trial (mid-code plus half a
//                                                 band step: 337 LSB of 674)
//  0x0C SRCH_EDGE   [9:0]   srch_edge      32     fine margin of the end-band check (band 0 at this
//                                                 code, band 7 at 1023 minus it)
//  0x0D LOCK_RUN    [7:0]   run_max        100    longest run of one decision in a good window
//                   [15:8]  run_lol        200    a run longer than this while locked is a loss of lock
//  0x0E LOCK_BAL    [7:0]   balance        64     |ups - downs| allowed over the pair of good windows
//                                                 that claims lock (rtl/lock_detect.sv)
//                   [15:8]  lol_balance    100    |ups - downs| in a window, locked, that is a loss of lock
//  0x0F LOCK_SPREAD [9:0]   wander         6      integral code spread (max - min) over the two good
//                                                 windows, fine LSB
//  0x10 LOCK_EDGE   [8:0]   lock_edge      16     the integral code must stay this far from 0 and 1023
//                                                 to claim lock; a write of a whole value above 511
//                                                 is refused (no code could lock); also the margin
//                                                 of the band re-search (rtl/startup_seq.sv)
//  0x11 LOCK_WIN    [7:0]   lock_win       128    cycles a lock window (values below 2 act as 2)
//  0x12 NOISE_SET   [7:0]   noise_set      144    setpoint of the noise count (of N_BASE = 256); a
//                                                 write whose whole value plus noise_hys exceeds 255
//                                                 is refused (the count, at most 256, could never
//                                                 exceed set + hys: lp would stay 1 for ever)
//  0x13 NOISE_CFG   [7:0]   noise_hys      8      hysteresis of the noise count; a write whose
//                                                 noise_hys plus noise_set exceeds 255 is refused
//                                                 whole (lag and confirm kept too)
//                   [10:8]  noise_lag      0      lag of the compared decisions, 1..7; 0 = the
//                                                 window's mean run length (rtl/noise_adjust.sv)
//                   [14:12] noise_confirm  6      complete windows in a row beyond one threshold
//                                                 before a mode step, 1..7; 0 acts as 1
//  0x14 STATUS      (read only) [0] lock [1] lol [2] cal_fail (FAIL, whatever the cause: the
//                               pin) [3] lp [4] gear [7:5] state (rtl/startup_seq.sv) [10:8] band
//                               [11] prop [12] wd_fail (a cause of FAIL: the DCO stopped after
//                               wd_tries restarts, or in a FAIL of the target out of reach; en 0)
//                               [13] wd_seen (WDOG_CNT's count is not 0) [14] reach_fail (a cause
//                               of FAIL: no band brings the target within the fine range)
//  0x15 FINE        (read only) [9:0] fine code at the output
//  0x16 INTEG       (read only) [9:0] integral code (acc >> FRAC_W, rtl/dlf.sv)
//  0x17 NOISE_CNT   (read only) [8:0] noise count of the last complete window, [14:12] its lag
//  0x18 BOOST       [7:0]   run_boost      80     locked, a run of equal decisions longer than this
//                                                 re-enters the loop filter's gear boost_gear, counts
//                                                 cleared, lock kept (rtl/startup_seq.sv; 255: never;
//                                                 254 is stored as 255: a run saturates at 255)
//                   [10:8]  boost_gear     2      the gear a boost re-enters (kp0 >> 2 = 12, ki0 >> 2
//                                                 = 255 with the reset gains; 5 or more: tracking,
//                                                 no boost)
//  0x19 DRIFT_WIN   [12:0]  drift_win      2048   edges a drift window while locked (0: no drift
//                                                 judgment; rtl/lock_detect.sv)
//  0x1A DRIFT_MAX   [12:0]  drift_max      256    |ups - downs| within a drift window above which a
//                                                 held lock is lost (256 of 2048: 56 % one-sided)
//  0x1B WDOG        [7:0]   wd_off         8      the watchdog (rtl/fb_watch.sv, rtl/startup_seq.sv):
//                                                 reference cycles of en = 0 after a stopped DCO is
//                                                 seen, then the sequence starts again (values
//                                                 below 8 act as 8)
//                   [11:8]  wd_tries       3      restarts before a stop is a FAIL (wd_fail; the
//                                                 count clears when lock is claimed, at en = 0, at a
//                                                 new N; 0: the first stop is a FAIL)
//                   [15:12] wd_quiet       8      reference cycles in a row with no feedback edge
//                                                 that mean a stopped DCO (values below 4 act as 4);
//                                                 the start allowance is twice it: the first fb
//                                                 rise must come within 2 wd_quiet cycles (64 ns)
//                                                 of the clock edge at which en rises (rtl/fb_watch.sv)
//  0x1C WDOG_CNT    (read only) [7:0] stops the watchdog acted on since reset or the last write
//                               to WDOG_CNT (saturating at 255; a write of any value clears it,
//                               a stop at the write's edge counts 1) [11:8] restarts since the
//                               last lock, bias-on, new N or reset (rtl/startup_seq.sv's
//                               wd_tries_o)
// The loop filter's settings are the noise budget's design (model/loop.py design() and
// DESIGN_GAINS; estimates from the model bench's figures, not tried on transistors):
// - tracking (rtl/dlf.sv's gear GEARS): kp1 = 0 and ki1 = 4/256 LSB a cycle. The bang-bang
//   bandwidth goes as the square of the step that one decision makes over the DCO's wander a
//   reference cycle (eq. (40) with eq. (44)); one fine LSB with prop (kp1 = 1) gives 11 to 14 MHz
//   at tt, a limit-cycle dominated loop, so the prop unit alone is the tracking step (0.70 MHz at
//   4 GHz), which the model puts at 2 to 6 MHz (docs/failures/model-prop-unit-bandwidth.md); ki1
//   4 puts the integral zero near 2 MHz (g_p / g_i about 20). The previous settings (kp1 4,
//   ki1 192/256, 4 fine LSB with prop and 0.75 LSB a cycle) tracked near 15 to 30 MHz.
// - acquisition (rtl/dlf.sv's gears 0 .. GEARS-1, each halving kp and ki, never below kp1, ki1):
//   kp0 48, ki0 1023 (4 LSB a cycle), each gear for 4 reversals or 500 cycles at most: the best of
//   192 sets in the model (kp0 24..63, ki0 256..1023, 2..16 reversals, 24..500 cycles) from fine
//   512 to targets 20 to 300 LSB away: settled within +-25 ps in 0.10 to 1.17 us. With these gains
//   the gears step kp 48, 24, 12, 6, 3 and ki 1023, 511, 255, 127, 63, then track at 0 and 4.
// The lock detector's settings: a 2-6 MHz bang-bang loop corrects the phase over tens of cycles,
// so locked it decides in long runs (the DCO's wander, not a frequency error, makes them).
// model/loop.py at tt, locked, 128-cycle windows, 400 000 cycles in each mode
// (docs/failures/model-lock-detect-noise-dominated.md): the longest run in a window has a median
// of 27 to 28 and a 99.9th percentile of 72 to 73 cycles, 95 at most; |ups - downs| a median of 12
// and a 99.9th percentile of 63 to 66; the integral code spreads 0 to 2 LSB over two windows. So
// lock_win 128 (kept) and run_max 100 (>= 96) accept a locked window, wander 6
// LSB (kept) and lock_edge 16 (kept) hold the integral; while locked a run longer than run_lol 200
// (>= 160) or a window with |ups - downs| above lol_balance 100 is a loss of lock (a 10 %
// frequency error gives about 102 of 128). The previous limits (run_max 12, balance 8, run_lol 32)
// accepted none of 295 locked window pairs of the model's loop and called a loss every few windows.
// balance 64 judges the pair of windows that claims lock (it was 80 for each window alone, which
// let decisions 70 to 82 % one-sided claim lock at ki1 4: their integral moved too little for the
// wander limit); drift_win 2048 and drift_max 256 judge the decisions' drift while locked (a
// held lock drops within 2785 edges on 60 to 85 % one-sided decisions; rtl/lock_detect.sv's
// figures).
// The boost (run_boost 80, boost_gear 2): without it a 100 ps reference step while locked was
// turned back by the prop unit alone in one run of 120 to 150 equal decisions; at ff a 128-cycle
// window inside it saw |ups - downs| above lol_balance and a loss of lock was claimed, at tt the
// integral moved 2 LSB in that run and the phase overshot to 28.6 ps
// (docs/failures/lock-detect-phase-step-lol.md). Locked, a run longer than run_boost re-enters
// gear 2 (kp 12, ki 255) with its counts cleared and the schedule returns to tracking; lock is
// kept. run_boost 80 lies above the model's 99.9th percentile of the longest locked run in a
// window (72 to 73) but below its longest (95, low-power mode): fewer than 1 in 1000 locked
// windows boost (an estimate from the model, not counted in the real-number loop); with 96 the
// step's run at ff (phase_step, seeds 3, 4) ended unboosted below 97 and the held window saw 31
// and 39 ps; 64 passed too but lies nearer the locked runs. Gear 2 against 3 and 4: equal at run_boost 96 on
// 18 runs, gear 4 failed twice at tt. tb/tb.sv phase_step alone, seeds 1 .. 6 at tt, ss and ff:
// with the boost all 18 passed (no loss of lock, re-settled in 0.28 to 0.65 us, held within
// 23.7 ps of the offset); without it 16 of 18 failed (a loss of lock in 8, the held phase out to
// 28 to 70 ps in the others).
// What the logic's real-number loop showed with these settings (tb/lock_time.sv, seed 1, N = 12
// .. 20, from the preset band at fine 512): lock within 2.32 us (tt), 1.81 us (ss), 2.32 us (ff)
// (the same with and without the boost: lock time ends before the sequencer's LOCKED), against
// 2.83 us at every corner with the previous settings. tb/tb.sv (seed 1) at tt, ss and ff: 156
// checks each, every case passed but noise_adjust (without the boost phase_step also missed at tt
// and ff). noise_adjust
// (missed at every corner with the previous setpoint 64): the noise count (lag 0) read 110 to 118
// of 256 with the DCO's noise removed at lp = 0, so lp never stepped to 1, and 171 to 180 with it
// doubled at lp = 1 (docs/failures/noise-adjust-design-gains-count.md).
// The noise setpoint: noise_set 144, noise_hys 8, noise_lag 0 (the window's mean run length).
// With the prop unit alone as the tracking step the count (lag 0, tb/tb.sv's real-number loop,
// seed 1) read 110 to 129 of 256 with the DCO's noise removed (lp = 0, ten windows at tt and one
// at ss and ff), 168 with the noise as the budget estimates it and 171 to 180 with it doubled
// (lp = 1), 212 doubled at lp = 0. 144 +- 8 lies between the noiseless counts (at most 129) and
// the estimate's (168): the logic takes the low-power mode only while the DCO's noise is well
// below the budget's estimate, and the low-noise mode at the estimate or above. The previous
// setpoint, 64 +- 8, stood by eq. (48) of Jang et al. (rtl/noise_adjust.sv) for 2.1 to 2.8 ps
// with the earlier tracking step (kp1 = 4 LSB with prop, 3.2 ps a decision).
// The confirmation, noise_confirm 6: a step only after 6 complete windows in a row beyond the
// present mode's threshold (rtl/noise_adjust.sv). Stepping on one window, the loop model
// (model/loop.py run_self_adjust, 2^17 cycles) stepped to lp 1 by chance 2 to 6 times at the
// budget's estimated noise, each step a phase kick of ns
// (docs/failures/noise-adjust-spurious-steps.md). In the loop model with the mode held at lp 0
// at the estimate (model/params; 4096 windows at each corner, seed 21; 8192 at tt, seed 22; 32768
// at tt and ss, seeds 31 and 32) a window read below set - hys = 136 with p = 0.39 to 0.50 %
// (tt), 0.59 to 0.66 % (ss) and 0.42 % (ff); adjacent windows' counts correlated by 0.002 to
// 0.047, and of the 86016 windows 3 pairs of adjacent windows both read below 136, against 2.5
// expected for independent windows (none three in a row). With independent windows k in a row
// come by chance with p^k a window, 976 563 windows a second (250 MHz / 256): expected false
// steps in 1 s of operation 0.06 to 0.28 with k = 3, 2.3e-4 to 1.8e-3 with k = 4 (one in 9 to 73
// minutes), 8.9e-7 to 1.2e-5 with k = 5 (0.08 to 1.1 a day), 3.4e-9 to 8.1e-8 with k = 6 (one
// in 143 days to 9 years). 6 is the least k whose expected false steps over a day of operation
// lie well below 1 (4, the least for 1 s, still gave one in 9 to 73 minutes, each a cycle slip).
// The figures for k = 3 to 6 are extrapolations from p, not counts. The cost: a step needs 6 to 7
// windows after a lasting change of the noise (6.1 to 7.2 us), more when a window reads inside the
// band; tb/tb.sv noise_adjust (+only=noise_adjust, seeds 1 to 8 at tt, ss, ff) stepped to lp 1
// 5.17 to 15.41 us after the held window and to lp 0 8.16 to 11.75 us after the search restarted
// with the doubled noise (a re-lock first), all 24 runs passing.
// The band search's trial: a phase-frequency detector keeps the sign of the phase error through
// its cycle slips, so after a trial the next one starts from any phase in (-T_ref, T_ref) and its
// decisions turn to the new frequency error eps only after up to 1/eps cycles: with 64 cycles of
// wait and 64 counted the majority is right for |eps| > 1/96 (1.0 %, 60 fine LSB); nearer than
// that to a trial's code either verdict leaves the target inside the chosen band with 114 LSB to
// spare (337 + 60 of 511 from mid-code).
`timescale 1ps/1ps
module regs #(
  parameter int FINE_W = 10,
  parameter int BAND_W = 3
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              we_i,
  input  logic [4:0]        addr_i,
  input  logic [15:0]       wdata_i,
  output logic [15:0]       rdata_o,
  // settings
  output logic              en_o,
  output logic              skip_search_o,
  output logic              dsm_en_o,
  output logic              noise_en_o,
  output logic              lp_o,
  output logic [1:0]        rband_o,
  output logic [4:0]        n_o,
  output logic [FINE_W-1:0] fine_preset_o,
  output logic [BAND_W-1:0] band_preset_o,
  output logic [5:0]        kp0_o,
  output logic [5:0]        kp1_o,
  output logic [9:0]        ki0_o,
  output logic [9:0]        ki1_o,
  output logic [9:0]        gear0_o,
  output logic [7:0]        gear_flips_o,
  output logic [9:0]        settle_o,
  output logic [7:0]        hold_o,
  output logic [7:0]        srch_wait_o,
  output logic [7:0]        srch_win_o,
  output logic [FINE_W-1:0] srch_fine_o,
  output logic [FINE_W-1:0] srch_edge_o,
  output logic [7:0]        run_max_o,
  output logic [7:0]        run_lol_o,
  output logic [7:0]        balance_o,
  output logic [7:0]        lol_balance_o,
  output logic [FINE_W-1:0] wander_o,
  output logic [FINE_W-1:0] lock_edge_o,
  output logic [7:0]        lock_win_o,
  output logic [8:0]        noise_set_o,
  output logic [7:0]        noise_hys_o,
  output logic [2:0]        noise_lag_o,
  output logic [2:0]        noise_confirm_o,
  output logic [7:0]        run_boost_o,
  output logic [2:0]        boost_gear_o,
  output logic [12:0]       drift_win_o,
  output logic [12:0]       drift_max_o,
  output logic [7:0]        wd_off_o,
  output logic [3:0]        wd_tries_o,
  output logic [3:0]        wd_quiet_o,
  output logic              n_new_o,        // an accepted NDIV write that changes N (this edge)
  // status
  input  logic              lock_i,
  input  logic              lol_i,
  input  logic              cal_fail_i,
  input  logic              reach_fail_i,
  input  logic              lp_i,
  input  logic              gear_i,
  input  logic [2:0]        state_i,
  input  logic [BAND_W-1:0] band_i,
  input  logic              prop_i,
  input  logic [FINE_W-1:0] fine_i,
  input  logic [FINE_W-1:0] integ_i,
  input  logic [8:0]        noise_cnt_i,
  input  logic [2:0]        noise_lag_i,
  input  logic              wd_fail_i,
  input  logic              wd_event_i,     // the watchdog acts at this edge (rtl/startup_seq.sv)
  input  logic [3:0]        wd_tries_i
);
  localparam logic [4:0] A_CTRL = 5'h00, A_NDIV = 5'h01, A_PRESET = 5'h02, A_KP = 5'h03,
                         A_KI0 = 5'h04, A_KI1 = 5'h05, A_GEAR0 = 5'h06, A_GEARFLIPS = 5'h07,
                         A_SETTLE = 5'h08, A_HOLD = 5'h09, A_SEARCH = 5'h0A, A_SRCH_FINE = 5'h0B,
                         A_SRCH_EDGE = 5'h0C, A_LOCK_RUN = 5'h0D, A_LOCK_BAL = 5'h0E,
                         A_LOCK_SPREAD = 5'h0F, A_LOCK_EDGE = 5'h10, A_LOCK_WIN = 5'h11,
                         A_NOISE_SET = 5'h12, A_NOISE_CFG = 5'h13, A_STATUS = 5'h14,
                         A_FINE = 5'h15, A_INTEG = 5'h16, A_NOISE_CNT = 5'h17,
                         A_BOOST = 5'h18, A_DRIFT_WIN = 5'h19, A_DRIFT_MAX = 5'h1A,
                         A_WDOG = 5'h1B, A_WDOG_CNT = 5'h1C;

  logic              en_q, skip_search_q, dsm_en_q, noise_en_q, lp_q;
  logic [1:0]        rband_q;
  logic [4:0]        n_q;
  logic [FINE_W-1:0] fine_preset_q;
  logic [BAND_W-1:0] band_preset_q;
  logic [5:0]        kp0_q, kp1_q;
  logic [9:0]        ki0_q, ki1_q, gear0_q, settle_q;
  logic [7:0]        gear_flips_q, hold_q, srch_wait_q, srch_win_q;
  logic [FINE_W-1:0] srch_fine_q, srch_edge_q, wander_q, lock_edge_q;
  logic [7:0]        run_max_q, run_lol_q, balance_q, lol_balance_q, lock_win_q, noise_hys_q;
  logic [8:0]        noise_set_q;
  logic [2:0]        noise_lag_q, noise_confirm_q, boost_gear_q;
  logic [7:0]        run_boost_q;
  logic [12:0]       drift_win_q, drift_max_q;
  logic [7:0]        wd_off_q, wd_cnt_q;
  logic [3:0]        wd_tries_q, wd_quiet_q;
  logic              wd_clear;
  logic              n_ok, noise_set_ok, noise_cfg_ok, lock_edge_ok;

  // whole values: N is 12, 14, 16, 18 or 20 (every other value of the 16 bits is refused)
  assign n_ok         = (wdata_i >= 16'd12) && (wdata_i <= 16'd20) && !wdata_i[0];
  // noise_set + noise_hys <= 255: above, the count (at most 256) never exceeds set + hys and lp
  // would stay 1 for ever; a write that breaks it (of either register) is refused
  assign noise_set_ok = ({16'd0, wdata_i} + {24'd0, noise_hys_q}) <= 32'd255;
  assign noise_cfg_ok = ({15'd0, noise_set_q} + {16'd0, wdata_i[7:0]}) <= 24'd255;
  // lock_edge <= 511: a larger margin leaves no code at which lock can be claimed
  assign lock_edge_ok = (wdata_i <= 16'd511);
  assign n_new_o      = we_i && (addr_i == A_NDIV) && n_ok && (wdata_i[4:0] != n_q);
  assign wd_clear     = we_i && (addr_i == A_WDOG_CNT);

  // the watchdog's count of stops: saturating, cleared by a write to WDOG_CNT (a stop at that edge
  // counts 1)
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni)                         wd_cnt_q <= '0;
    else if (wd_clear)                   wd_cnt_q <= {7'd0, wd_event_i};
    else if (wd_event_i && wd_cnt_q != '1) wd_cnt_q <= wd_cnt_q + 8'd1;
  end

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      en_q          <= 1'b1;
      skip_search_q <= 1'b0;
      dsm_en_q      <= 1'b1;
      noise_en_q    <= 1'b1;
      lp_q          <= 1'b0;
      rband_q       <= 2'd1;
      n_q           <= 5'd16;
      fine_preset_q <= FINE_W'(512);
      band_preset_q <= BAND_W'(2);
      kp0_q         <= 6'd48;
      kp1_q         <= 6'd0;
      ki0_q         <= 10'd1023;
      ki1_q         <= 10'd4;
      gear0_q       <= 10'd500;
      gear_flips_q  <= 8'd4;
      settle_q      <= 10'd64;
      hold_q        <= 8'd2;
      srch_wait_q   <= 8'd64;
      srch_win_q    <= 8'd64;
      srch_fine_q   <= FINE_W'(849);
      srch_edge_q   <= FINE_W'(32);
      run_max_q     <= 8'd100;
      run_lol_q     <= 8'd200;
      balance_q     <= 8'd64;
      lol_balance_q <= 8'd100;
      wander_q      <= FINE_W'(6);
      lock_edge_q   <= FINE_W'(16);
      lock_win_q    <= 8'd128;
      noise_set_q   <= 9'd144;
      noise_hys_q   <= 8'd8;
      noise_lag_q   <= 3'd0;
      noise_confirm_q <= 3'd6;
      run_boost_q   <= 8'd80;
      boost_gear_q  <= 3'd2;
      drift_win_q   <= 13'd2048;
      drift_max_q   <= 13'd256;
      wd_off_q      <= 8'd8;
      wd_tries_q    <= 4'd3;
      wd_quiet_q    <= 4'd8;
    end else if (we_i) begin
      case (addr_i)
        A_CTRL: begin
          en_q          <= wdata_i[0];
          skip_search_q <= wdata_i[1];
          dsm_en_q      <= wdata_i[2];
          noise_en_q    <= wdata_i[3];
          lp_q          <= wdata_i[4];
          rband_q       <= wdata_i[6:5];
        end
        A_NDIV:        if (n_ok) n_q <= wdata_i[4:0];
        A_PRESET: begin
          fine_preset_q <= wdata_i[FINE_W-1:0];
          band_preset_q <= wdata_i[FINE_W +: BAND_W];
        end
        A_KP: begin
          kp0_q <= wdata_i[5:0];
          kp1_q <= wdata_i[13:8];
        end
        A_KI0:         ki0_q        <= wdata_i[9:0];
        A_KI1:         ki1_q        <= wdata_i[9:0];
        A_GEAR0:       gear0_q      <= wdata_i[9:0];
        A_GEARFLIPS:   gear_flips_q <= wdata_i[7:0];
        A_SETTLE:      settle_q     <= wdata_i[9:0];
        A_HOLD:        hold_q       <= wdata_i[7:0];
        A_SEARCH: begin
          srch_wait_q <= wdata_i[7:0];
          srch_win_q  <= wdata_i[15:8];
        end
        A_SRCH_FINE:   srch_fine_q  <= wdata_i[FINE_W-1:0];
        A_SRCH_EDGE:   srch_edge_q  <= wdata_i[FINE_W-1:0];
        A_LOCK_RUN: begin
          run_max_q <= wdata_i[7:0];
          run_lol_q <= wdata_i[15:8];
        end
        A_LOCK_BAL: begin
          balance_q     <= wdata_i[7:0];
          lol_balance_q <= wdata_i[15:8];
        end
        A_LOCK_SPREAD: wander_q     <= wdata_i[FINE_W-1:0];
        A_LOCK_EDGE:   if (lock_edge_ok) lock_edge_q <= {1'b0, wdata_i[FINE_W-2:0]};
        A_LOCK_WIN:    lock_win_q   <= wdata_i[7:0];
        A_NOISE_SET:   if (noise_set_ok) noise_set_q <= {1'b0, wdata_i[7:0]};
        A_NOISE_CFG:   if (noise_cfg_ok) begin
          noise_hys_q     <= wdata_i[7:0];
          noise_lag_q     <= wdata_i[10:8];
          noise_confirm_q <= wdata_i[14:12];
        end
        A_BOOST: begin
          // a run saturates at 255 (rtl/lock_detect.sv): run_boost 254 would fire at every edge
          // of a saturated run, so it is stored as 255 (never)
          run_boost_q  <= (wdata_i[7:0] == 8'd254) ? 8'd255 : wdata_i[7:0];
          boost_gear_q <= wdata_i[10:8];
        end
        A_DRIFT_WIN:   drift_win_q  <= wdata_i[12:0];
        A_DRIFT_MAX:   drift_max_q  <= wdata_i[12:0];
        A_WDOG: begin
          wd_off_q   <= wdata_i[7:0];
          wd_tries_q <= wdata_i[11:8];
          wd_quiet_q <= wdata_i[15:12];
        end
        default: ;   // read-only and unmapped addresses
      endcase
    end
  end

  always_comb begin
    rdata_o = '0;
    case (addr_i)
      A_CTRL:        rdata_o[6:0] = {rband_q, lp_q, noise_en_q, dsm_en_q, skip_search_q, en_q};
      A_NDIV:        rdata_o[4:0] = n_q;
      A_PRESET:      rdata_o[FINE_W+BAND_W-1:0] = {band_preset_q, fine_preset_q};
      A_KP:          rdata_o = {2'b00, kp1_q, 2'b00, kp0_q};
      A_KI0:         rdata_o[9:0] = ki0_q;
      A_KI1:         rdata_o[9:0] = ki1_q;
      A_GEAR0:       rdata_o[9:0] = gear0_q;
      A_GEARFLIPS:   rdata_o[7:0] = gear_flips_q;
      A_SETTLE:      rdata_o[9:0] = settle_q;
      A_HOLD:        rdata_o[7:0] = hold_q;
      A_SEARCH:      rdata_o = {srch_win_q, srch_wait_q};
      A_SRCH_FINE:   rdata_o[FINE_W-1:0] = srch_fine_q;
      A_SRCH_EDGE:   rdata_o[FINE_W-1:0] = srch_edge_q;
      A_LOCK_RUN:    rdata_o = {run_lol_q, run_max_q};
      A_LOCK_BAL:    rdata_o = {lol_balance_q, balance_q};
      A_LOCK_SPREAD: rdata_o[FINE_W-1:0] = wander_q;
      A_LOCK_EDGE:   rdata_o[FINE_W-1:0] = lock_edge_q;
      A_LOCK_WIN:    rdata_o[7:0] = lock_win_q;
      A_NOISE_SET:   rdata_o[8:0] = noise_set_q;
      A_NOISE_CFG:   rdata_o[14:0] = {noise_confirm_q, 1'b0, noise_lag_q, noise_hys_q};
      A_STATUS:      rdata_o[14:0] = {reach_fail_i, wd_cnt_q != '0, wd_fail_i, prop_i, band_i, state_i,
                                      gear_i, lp_i, cal_fail_i, lol_i, lock_i};
      A_FINE:        rdata_o[FINE_W-1:0] = fine_i;
      A_INTEG:       rdata_o[FINE_W-1:0] = integ_i;
      A_NOISE_CNT:   rdata_o[14:0] = {noise_lag_i, 3'b000, noise_cnt_i};
      A_BOOST:       rdata_o[10:0] = {boost_gear_q, run_boost_q};
      A_DRIFT_WIN:   rdata_o[12:0] = drift_win_q;
      A_DRIFT_MAX:   rdata_o[12:0] = drift_max_q;
      A_WDOG:        rdata_o = {wd_quiet_q, wd_tries_q, wd_off_q};
      A_WDOG_CNT:    rdata_o[11:0] = {wd_tries_i, wd_cnt_q};
      default:       rdata_o = '0;
    endcase
  end

  assign en_o          = en_q;
  assign skip_search_o = skip_search_q;
  assign dsm_en_o      = dsm_en_q;
  assign noise_en_o    = noise_en_q;
  assign lp_o          = lp_q;
  assign rband_o       = rband_q;
  assign n_o           = n_q;
  assign fine_preset_o = fine_preset_q;
  assign band_preset_o = band_preset_q;
  assign kp0_o         = kp0_q;
  assign kp1_o         = kp1_q;
  assign ki0_o         = ki0_q;
  assign ki1_o         = ki1_q;
  assign gear0_o       = gear0_q;
  assign gear_flips_o  = gear_flips_q;
  assign settle_o      = settle_q;
  assign hold_o        = hold_q;
  assign srch_wait_o   = srch_wait_q;
  assign srch_win_o    = srch_win_q;
  assign srch_fine_o   = srch_fine_q;
  assign srch_edge_o   = srch_edge_q;
  assign run_max_o     = run_max_q;
  assign run_lol_o     = run_lol_q;
  assign balance_o     = balance_q;
  assign lol_balance_o = lol_balance_q;
  assign wander_o      = wander_q;
  assign lock_edge_o   = lock_edge_q;
  assign lock_win_o    = lock_win_q;
  assign noise_set_o   = noise_set_q;
  assign noise_hys_o   = noise_hys_q;
  assign noise_lag_o   = noise_lag_q;
  assign noise_confirm_o = noise_confirm_q;
  assign run_boost_o   = run_boost_q;
  assign boost_gear_o  = boost_gear_q;
  assign drift_win_o   = drift_win_q;
  assign drift_max_o   = drift_max_q;
  assign wd_off_o      = wd_off_q;
  assign wd_tries_o    = wd_tries_q;
  assign wd_quiet_o    = wd_quiet_q;
endmodule
