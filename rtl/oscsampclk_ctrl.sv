// oscsampclk_ctrl: the logic of the oscsampclk PLL, clocked by the 250 MHz reference.
//
// Blocks: a reset synchroniser; regs (register block, its map in rtl/regs.sv); startup_seq
// (bias on, FLL settle, binary band search, preset, phase lock, noise search; cal_fail);
// dlf (gear-shifting loop filter, bit for bit as its header says); lock_detect (lock and loss of
// lock from window statistics; its run length feeds the sequencer's boost: a long run while
// locked re-enters a loop-filter gear, rtl/startup_seq.sv; so does a change of lp while locked,
// below); noise_adjust (the detector's statistics step lp);
// fb_watch (the watchdog's feedback-edge check: a DCO that gives no fb edge for WDOG.wd_quiet
// reference cycles while the bias is on, or no first edge within 2 x WDOG.wd_quiet cycles of en's
// rise (64 ns at the reset value), is stopped, en = 0 for WDOG.wd_off cycles, and started again by
// the sequencer, rtl/startup_seq.sv).
// Why fb is an input: a latched ring gives no edges, and the decisions alone cannot say so in
// time: the band search reads frequency from long runs of one decision, which a slow DCO and a
// stopped one both give (rtl/fb_watch.sv). Without the check the logic, its decisions held as a
// stopped DCO leaves them, raised cal_fail with the wrong cause after 576 to 38 649 edges and never
// took the bias off (rtl/startup_seq.sv: tb/tb.sv +only=wdog_blind, tt). fb is the one signal of another clock domain: it clocks only fb_watch's 2-bit
// Gray counter, which two flip-flops synchronise into the reference domain (flow/constraint.sdc:
// the clock fb, asynchronous to ref).
//
// Timing: every register of the logic runs on the FALLING edge of clk, 2 ns after the rising
// edges that the bang-bang detector compares. The detector's decision sgn (1 = the feedback lags:
// speed up, less capacitance) is settled then (cells/bbpfd.sp: it changes 20-85 ps after the
// first rising edge of the cycle and holds for the rest of it) only while the loop is locked: in
// the band search and in acquisition the edges compared can lie up to a cycle apart, and the
// decision can change at the falling edge itself. So sgn reaches one register, sgn_q, and the
// one mux in front of the loop filter's fine and prop registers (rtl/dlf.sv's up_now_i: the
// proportional step acts at the edge of its decision, half a cycle after it); everything else
// (the filter's integral and gears, the sequencer, the lock detector, the noise self-adjustment)
// reads sgn_q, the decision of the edge before, which a metastable sgn has a whole cycle to
// resolve in. The lock detector, the noise search and the band search's count also take the
// integral code from a register (integ_q, one edge after the integral's own register): no path
// runs from the integral's adder into their compares within one edge. nsel is a register too.
// The register port is sampled at the same falling edges.
// Reset: rst_n asserts asynchronously (every register at its reset value at once) and is
// released synchronously: two flip-flops on the falling edge, so the logic leaves reset at the
// second falling edge after rst_n rises, and the sequencer's first step is the edge after that.
// In reset every output is at its reset value: en 0, lp 0, rband 1, band 2, fine 512, prop 1,
// upd 0, lock 0, lol 0, cal_fail 0, nsel from N = 16 (0000).
// The code-update flag upd: cells/csw_bank.sp takes the fine and prop code whole, only in its
// discharge phase. It passes upd through a synchroniser of two flip-flops on a fout/2-rate clock
// (phi) and loads all eleven bits (fine0..9, prop) in one discharge phase 1.5 to 2.5 periods of
// phi after upd toggles (one more if the first stage goes metastable; the word acts from the
// charging phase after it, 2 to 3 periods after the toggle): under 3 ns at 2.7 GHz, inside the
// reference's 4 ns, so a load is over before the next edge changes a code. upd is a register on
// the falling edge, reset 0 (asynchronously, on rst_ni as the others), toggled at EVERY active
// edge out of reset. Every code (fine, prop and the rest) changes only at these edges, so upd
// toggles with every code update; toggling at every edge, not only where fine or prop changes,
// needs no compare of the new code with the old, so nothing is added to the critical path from
// sgn through dlf's last mux into fine and prop (upd's next value depends on upd alone). The
// bank captures nothing else (band, rband, lp, en, nsel are not captured), and while en = 0 its
// code gates are open: in reset (en 0, upd 0 whatever it was) the bank takes the reset code
// with no toggle. flow/constraint.sdc times upd, fine and prop so that every fine and prop bit
// settles within one phi period (364 ps at 5.5 GHz) of upd's edge.
//
// Ports
//   clk        reference, 250 MHz; the falling edge is the active edge
//   rst_n      asynchronous reset, active low (synchronised release inside)
//   sgn        bang-bang detector's decision, 1 = feedback lags (the DCO is slow or late)
//   fb         the divider's output (cells/oscsampclk_analog.sp's fb), 120 to 600 MHz over the
//              bands; asynchronous to clk: read only by the watchdog's edge check
//   reg_we     register write enable, sampled at the falling edge of clk
//   reg_addr   register address (5 bits; map in rtl/regs.sv)
//   reg_wdata  register write data (16 bits)
//   reg_rdata  register read data (16 bits), combinational from reg_addr
//   band       Csw MSBs (csw_bank band0..band2): band 0 fastest .. band 7 slowest
//   fine       Csw fine code (csw_bank fine0..fine9), 1 = more capacitance = lower frequency
//   prop       Csw proportional unit (csw_bank prop), 1 = more capacitance
//   upd        code-update flag for csw_bank's capture of fine and prop: toggles at every active
//              edge out of reset (every code changes only there), so each toggle tells the bank
//              to load fine and prop 1.5 to 2.5 periods of its fout/2 clock later; reset 0
//   rband      ring range band (ring5 rband0..rband1)
//   lp         bias mode, 1 = low power (about 0.6 mA of detector current), 0 = low noise (1 mA)
//   en         bias enable
//   lock       phase lock claimed (rtl/lock_detect.sv)
//   lol        loss of lock: set at a loss, and whenever the sequencer drops a claimed lock while
//              CTRL.en is 1 (a watchdog stop, a new N, a band re-search, a FAIL); cleared at the
//              next lock or reset
//   cal_fail   the sequencer is in FAIL, whatever the cause: high until en = 0, a new N or reset;
//              no lock claimed. STATUS gives the cause (rtl/regs.sv): reach_fail, no band brings
//              the target within the fine range; wd_fail, the DCO stopped after WDOG.wd_tries
//              watchdog restarts (en 0), or stopped in a FAIL of the first cause (en 0, both set)
//   nsel       divider ratio select: chain ratio N/2 = 8 + 4 nsel2 + 2 nsel1 + nsel0 with nsel3 = 0,
//              4 + 2 nsel1 + nsel0 with nsel3 = 1 (N = 12 -> 1010, 14 -> 1011, 16 -> 0000,
//              18 -> 0001, 20 -> 0010)
`timescale 1ps/1ps
module oscsampclk_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sgn,
  input  logic        fb,
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [2:0]  band,
  output logic [9:0]  fine,
  output logic        prop,
  output logic        upd,
  output logic [1:0]  rband,
  output logic        lp,
  output logic        en,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic [3:0]  nsel
);
  localparam int FINE_W = 10;
  localparam int BAND_W = 3;

  // reset synchroniser: asynchronous assert, release at the second falling edge
  logic [1:0] rst_sync_q;
  logic       rst_ni;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync_q <= 2'b00;
    else        rst_sync_q <= {rst_sync_q[0], 1'b1};
  end
  assign rst_ni = rst_sync_q[1];

  // the decision register: sgn of the edge before, for every reader of sgn but dlf's last mux
  logic sgn_q;
  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni) sgn_q <= 1'b0;
    else         sgn_q <= sgn;
  end

  // the code-update flag: toggled at every edge out of reset, the edges at which every code
  // changes (no compare of codes: its next value is ~upd alone)
  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni) upd <= 1'b0;
    else         upd <= ~upd;
  end

  // settings
  logic              cfg_en, cfg_skip_search, cfg_dsm_en, cfg_noise_en, cfg_lp;
  logic [4:0]        cfg_n;
  /* verilator lint_off UNUSEDSIGNAL */
  logic              cfg_n_lsb;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [FINE_W-1:0] cfg_fine_preset, cfg_srch_fine, cfg_srch_edge, cfg_wander, cfg_lock_edge;
  logic [BAND_W-1:0] cfg_band_preset;
  logic [5:0]        cfg_kp0, cfg_kp1;
  logic [9:0]        cfg_ki0, cfg_ki1, cfg_gear0, cfg_settle;
  logic [7:0]        cfg_gear_flips, cfg_hold, cfg_srch_wait, cfg_srch_win, cfg_run_max, cfg_run_lol;
  logic [7:0]        cfg_balance, cfg_lol_balance, cfg_lock_win, cfg_noise_hys, cfg_run_boost;
  logic [2:0]        cfg_boost_gear;
  logic [8:0]        cfg_noise_set;
  logic [2:0]        cfg_noise_lag, cfg_noise_confirm;
  logic [12:0]       cfg_drift_win, cfg_drift_max;
  logic              cfg_n_new;
  logic [7:0]        cfg_wd_off;
  logic [3:0]        cfg_wd_tries, cfg_wd_quiet;
  logic              wd_stop, wd_fail, wd_event, reach_fail, lock_drop;
  logic [3:0]        wd_tries;

  // between the blocks
  logic              seq_preset, seq_run, seq_regear, seq_boost, seq_lock_run, seq_noise_run;
  logic              seq_pre_loop;
  logic [7:0]        run_len;
  logic [FINE_W-1:0] seq_fine, integ, acc_code;
  logic [2:0]        seq_state;
  logic              gear;
  logic [8:0]        noise_cnt;
  logic [2:0]        noise_lag;

  regs #(.FINE_W(FINE_W), .BAND_W(BAND_W)) u_regs (
    .clk_i         (clk),
    .rst_ni        (rst_ni),
    .we_i          (reg_we),
    .addr_i        (reg_addr),
    .wdata_i       (reg_wdata),
    .rdata_o       (reg_rdata),
    .en_o          (cfg_en),
    .skip_search_o (cfg_skip_search),
    .dsm_en_o      (cfg_dsm_en),
    .noise_en_o    (cfg_noise_en),
    .lp_o          (cfg_lp),
    .rband_o       (rband),
    .n_o           (cfg_n),
    .fine_preset_o (cfg_fine_preset),
    .band_preset_o (cfg_band_preset),
    .kp0_o         (cfg_kp0),
    .kp1_o         (cfg_kp1),
    .ki0_o         (cfg_ki0),
    .ki1_o         (cfg_ki1),
    .gear0_o       (cfg_gear0),
    .gear_flips_o  (cfg_gear_flips),
    .settle_o      (cfg_settle),
    .hold_o        (cfg_hold),
    .srch_wait_o   (cfg_srch_wait),
    .srch_win_o    (cfg_srch_win),
    .srch_fine_o   (cfg_srch_fine),
    .srch_edge_o   (cfg_srch_edge),
    .run_max_o     (cfg_run_max),
    .run_lol_o     (cfg_run_lol),
    .balance_o     (cfg_balance),
    .lol_balance_o (cfg_lol_balance),
    .wander_o      (cfg_wander),
    .lock_edge_o   (cfg_lock_edge),
    .lock_win_o    (cfg_lock_win),
    .noise_set_o   (cfg_noise_set),
    .noise_hys_o   (cfg_noise_hys),
    .noise_lag_o   (cfg_noise_lag),
    .noise_confirm_o (cfg_noise_confirm),
    .run_boost_o   (cfg_run_boost),
    .boost_gear_o  (cfg_boost_gear),
    .drift_win_o   (cfg_drift_win),
    .drift_max_o   (cfg_drift_max),
    .wd_off_o      (cfg_wd_off),
    .wd_tries_o    (cfg_wd_tries),
    .wd_quiet_o    (cfg_wd_quiet),
    .n_new_o       (cfg_n_new),
    .lock_i        (lock),
    .lol_i         (lol),
    .cal_fail_i    (cal_fail),
    .reach_fail_i  (reach_fail),
    .lp_i          (lp),
    .gear_i        (gear),
    .state_i       (seq_state),
    .band_i        (band),
    .prop_i        (prop),
    .fine_i        (fine),
    .integ_i       (acc_code),
    .noise_cnt_i   (noise_cnt),
    .noise_lag_i   (noise_lag),
    .wd_fail_i     (wd_fail),
    .wd_event_i    (wd_event),
    .wd_tries_i    (wd_tries)
  );

  // the watchdog's feedback-edge check (fb's domain ends inside it)
  fb_watch u_fbw (
    .clk_i         (clk),
    .rst_ni        (rst_ni),
    .fb_i          (fb),
    .run_i         (en),
    .quiet_i       (cfg_wd_quiet),
    .stop_o        (wd_stop)
  );

  // the integral code for the statistics, one edge old: the lock detector, the noise search and
  // the band search's count read this register (and sgn_q above), so no path runs from the loop
  // filter's adder into their compares within one edge
  logic [FINE_W-1:0] integ_q;
  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni) integ_q <= FINE_W'(1 << (FINE_W - 1));
    else         integ_q <= integ;
  end

  startup_seq #(.FINE_W(FINE_W), .BAND_W(BAND_W)) u_seq (
    .clk_i         (clk),
    .rst_ni        (rst_ni),
    .sgn_i         (sgn_q),
    .en_i          (cfg_en),
    .skip_search_i (cfg_skip_search),
    .settle_i      (cfg_settle),
    .hold_i        (cfg_hold),
    .band_preset_i (cfg_band_preset),
    .fine_preset_i (cfg_fine_preset),
    .srch_wait_i   (cfg_srch_wait),
    .srch_win_i    (cfg_srch_win),
    .srch_fine_i   (cfg_srch_fine),
    .srch_edge_i   (cfg_srch_edge),
    .lock_i        (lock),
    .restart_i     (cfg_n_new),
    .edge_i        (cfg_lock_edge),
    .integ_i       (integ_q),
    .run_len_i     (run_len),
    .run_boost_i   (cfg_run_boost),
    .stop_i        (wd_stop),
    .wd_off_i      (cfg_wd_off),
    .wd_tries_i    (cfg_wd_tries),
    .en_o          (en),
    .band_o        (band),
    .preset_o      (seq_preset),
    .fine_o        (seq_fine),
    .run_o         (seq_run),
    .regear_o      (seq_regear),
    .boost_o       (seq_boost),
    .lock_run_o    (seq_lock_run),
    .noise_run_o   (seq_noise_run),
    .pre_loop_o    (seq_pre_loop),
    .cal_fail_o    (cal_fail),
    .reach_fail_o  (reach_fail),
    .wd_fail_o     (wd_fail),
    .lock_drop_o   (lock_drop),
    .wd_event_o    (wd_event),
    .wd_tries_o    (wd_tries),
    .state_o       (seq_state)
  );

  // A change of the bias mode while locked boosts the loop filter at the next edge, as a long run
  // does (rtl/startup_seq.sv): the two modes' periods differ at one code (about 0.35 % at tt: fine
  // 615 in lp 0 against 594 in lp 1 for one frequency, the logic's bench with the model parameters
  // of tt), a frequency step of the DCO that the logic itself makes. Without it the tracking gear
  // let the phase ramp to 700 ps until the run of 80 equal decisions boosted, and the held window
  // after the switch read 27.57 ps against the 25 ps window (tb/tb.sv mode_switch at tt, seed 1,
  // with the Csw bank's capture in the DCO model); with it every case passed at tt, ss and ff, and
  // at tt with the seeds 2, 17, 24, 25, 34 and 39 that had failed in a sweep (scratch runs of
  // tb/tb.sv, 2026-12-22). lp_q is lp one edge old; lp itself is noise_adjust's register.
  logic lp_q, lp_boost;
  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni) lp_q <= 1'b0;
    else         lp_q <= lp;
  end
  assign lp_boost = (lp != lp_q) && lock;

  dlf #(.FINE_W(FINE_W)) u_dlf (
    .clk_i         (clk),
    .rst_ni        (rst_ni),
    .preset_i      (seq_preset),
    .run_i         (seq_run),
    .regear_i      (seq_regear),
    .boost_i       (seq_boost || lp_boost),
    .boost_gear_i  (cfg_boost_gear),
    .up_i          (sgn_q),
    .up_now_i      (sgn),
    .fine_preset_i (seq_fine),
    .kp0_i         (cfg_kp0),
    .kp1_i         (cfg_kp1),
    .ki0_i         (cfg_ki0),
    .ki1_i         (cfg_ki1),
    .gear0_i       (cfg_gear0),
    .gear_flips_i  (cfg_gear_flips),
    .dsm_en_i      (cfg_dsm_en),
    .fine_o        (fine),
    .prop_o        (prop),
    .integ_o       (integ),
    .acc_code_o    (acc_code),
    .gear_o        (gear)
  );

  lock_detect #(.FINE_W(FINE_W)) u_lock (
    .clk_i         (clk),
    .rst_ni        (rst_ni),
    .run_i         (seq_lock_run),
    .drop_i        (lock_drop),
    .up_i          (sgn_q),
    .integ_i       (integ_q),
    .win_i         (cfg_lock_win),
    .run_max_i     (cfg_run_max),
    .run_lol_i     (cfg_run_lol),
    .balance_i     (cfg_balance),
    .lol_balance_i (cfg_lol_balance),
    .wander_i      (cfg_wander),
    .edge_i        (cfg_lock_edge),
    .drift_win_i   (cfg_drift_win),
    .drift_max_i   (cfg_drift_max),
    .lock_o        (lock),
    .lol_o         (lol),
    .run_o         (run_len)
  );

  noise_adjust u_noise (
    .clk_i         (clk),
    .rst_ni        (rst_ni),
    .sgn_i         (sgn_q),
    .run_i         (seq_noise_run && cfg_noise_en),
    .load_i        (seq_pre_loop || !cfg_noise_en),
    .lp_init_i     (cfg_lp),
    .set_i         (cfg_noise_set),
    .hys_i         (cfg_noise_hys),
    .lag_i         (cfg_noise_lag),
    .confirm_i     (cfg_noise_confirm),
    .lp_o          (lp),
    .cnt_o         (noise_cnt),
    .lag_o         (noise_lag)
  );

  // divider ratio: N/2 = 6..10 (regs accepts only N = 12..20, even)
  // (N is even: bit 0 of the register is always 0 and unused here)
  logic [3:0] half_n;
  logic [1:0] half_low;
  logic [2:0] half_above8;
  assign half_n      = cfg_n[4:1];
  assign cfg_n_lsb   = cfg_n[0];
  assign half_low    = half_n[1:0];
  assign half_above8 = 3'(half_n - 4'd8);
  // nsel is a register (the decode of the stored N, one edge later), reset 0000 (N = 16)
  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni)             nsel <= 4'b0000;
    else if (half_n < 4'd8)  nsel <= {2'b10, half_low};     // 4 + (N/2 - 4): 6 -> 1010, 7 -> 1011
    else                     nsel <= {1'b0, half_above8};  // 8 + (N/2 - 8): 8 -> 0000 .. 10 -> 0010
  end
endmodule
