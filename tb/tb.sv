// tb: the self-checking bench of oscsampclk's logic, its loops closed around the real-number
// models (model/rnm): the 250 MHz reference clocks the logic (dut = oscsampclk_ctrl); the DCO
// model takes the logic's codes, the divider model the DCO clock and nsel, the detector model
// the reference and the divided clock, and its decision is the logic's sgn.
//
// Run: iverilog -g2012 -o tb.vvp model/rnm/rnm_pkg.sv model/rnm/{dco,div,pfd}_rnm.sv rtl/*.sv tb/tb.sv
//      vvp -n tb.vvp +params=model/params/tt.txt +seed=1
// Settings: the design's (the register reset values, rtl/regs.sv), but for what a case writes
// through the register port: to (re)start, bias off (CTRL.en = 0), NDIV, PRESET, then CTRL with
// bias on; the noise self-adjustment is off (CTRL.noise_en = 0) except in noise_adjust.
// Cases (each with its own checks; a case that fails is listed by name at the end):
//   1 cold_start_n12   reset, band search and lock at N = 12
//   2 cold_start_n20   the same at N = 20
//   3 phase_step       locked at N = 16, the reference stepped by PHASE_STEP_PS: re-settles in
//                      the lock window with no loss of lock claimed
//   4 ratio_step       locked at N = 16, N changed to 18 through the registers and the sequence
//                      restarted (bias off, on): band search and lock at 18
//   5 dco_step         locked at N = 16, the DCO's period stepped by DCO_SMALL_FRAC (a frequency
//                      step inside the fine range): settles and locks again
//   6 lol_reacquire    locked at N = 16, the DCO's period stepped by DCO_STEP_FRAC: lock must
//                      drop with lol raised, then rise again at the right frequency
//   7 mode_switch      locked at N = 16 in lp = 0, lp set to 1 through the registers, then back:
//                      locks again in each mode
//   8 noise_adjust     self-adjustment on: with the DCO's noise removed, lp must step from 0 to
//                      the low-power mode 1; with it raised to NOISE_HIGH times the budget's
//                      estimate, from 1 to the low-noise mode 0; then, the search off, locks again
//   9 reset_locked     reset while locked: outputs at their reset values during reset, then the
//                      sequence restarts from the reset settings (lock low) and locks again
//  10 out_of_band_n20  every DCO period scaled (the DCO model's t0_scale, as the plusarg
//                      +dco_t0_scale= would) so that the fastest code of either mode is 10 %
//                      slower than N = 20 asks: cal_fail must rise and lock must never be claimed
//  11 out_of_band_n12  the same at the slow end: the slowest code 10 % faster than N = 12 asks
//  12 wdog_states      the watchdog (rtl/fb_watch.sv, rtl/startup_seq.sv): from each state that
//                      runs with en = 1 (SETTLE, WAIT, COUNT, PRESET with HOLD 255, ACQ in an
//                      acquisition gear, ACQ in the tracking gear, LOCKED) the DCO model latched
//                      (its input latch) and the decision held at 0 and at 1, as a stopped DCO
//                      leaves it: en must fall within WD_LIMIT_EDGES edges of the stop and stay
//                      low for at least 8 edges (14 stops at N = 16)
//  13 wdog_relock      the DCO model latched in the band search (COUNT), in acquisition and while
//                      locked, each from a reset (the detector's own decisions): en pulsed low,
//                      the ring starts again and the loop locks with no register written;
//                      WDOG_CNT counts the stop and its restart count clears at the lock
//  14 wdog_fail        the DCO latched again at every start: after WDOG.wd_tries (3) restarts the
//                      fourth stop is a FAIL with STATUS.wd_fail = 1, reach_fail 0, the pin
//                      cal_fail 1, en 0; en written 0 clears it
//  15 wdog_band_ends   the watchdog never acts in normal operation: at N = 12 and 20, lp 0 and 1,
//                      every band at fine 0 and 1023 with the codes held (skip_search, SETTLE
//                      1023: the fastest and the slowest feedback of the corner's table), and a
//                      lock from the preset band's mid-code to a target near each end (the
//                      periods scaled so that the target sits at fine WD_END_LSB or 1023 minus it)
//  16 wdog_start       the start allowance (2 x WDOG.wd_quiet = 16 reference cycles, 64 ns, from
//                      the clock edge at which en rises, rtl/fb_watch.sv): the DCO model's start
//                      delayed by START_LATE_PS at every rise of en, at N = 20 (the most DCO
//                      cycles before fb's first edge): a first fb rise 24 ns or more after en
//                      (where a 24 ns allowance failed) and one just inside 64 ns each lock with no
//                      stop; one beyond 64 ns at every start ends in four stops and FAIL
//                      (wd_fail, cal_fail on the pin), and the host's restart with the DCO on time
//                      locks
//  17 wdog_lol         a claimed lock dropped by the sequencer raises lol: the DCO latched while
//                      locked (a watchdog restart), then, locked again, a new N written with the
//                      bias kept on (a restart of the sequence); lol falls at each new lock
//  18 wdog_cal_fail    a FAIL of the target out of reach (out_of_band_n20's scaling) is watched:
//                      cal_fail with STATUS.reach_fail and en 1, then the DCO model latched: en 0
//                      within WD_LIMIT_EDGES, FAIL kept with wd_fail set too, no restart; the host's
//                      en 0 and 1 with the periods back locks
// In every case the watchdog's stops are counted (dut's wd_event); every case but 12 to 14 and
// 16 to 18 must see none but the stops they cause (checked at the end of each case).
// +only=NAME runs one case (while designing; the logic bench runs all); +trace prints the codes
// and the phase every 32 reference cycles. +only=wdog_blind (not in the bench's run): the logic
// as it was before its watchdog, for the record: the watchdog's fb input fed from a free-running
// 250 MHz clock (so it never acts) and the decision held from each state of wdog_states, as a
// stopped DCO leaves it: the edges until cal_fail (at most BLIND_EDGES) and how many with en low.
// Checks of every lock: lock within its limit, output frequency N x 250 MHz within PPM_MAX over
// the held window (mean frequency from the DCO model's edge times), the phase error within
// +-WINDOW_PS of the detector's offset over the held window, lock held, no lol; after a band
// search, the band found is one that the parameter file's table says holds the target (the
// target's fine code at least BAND_MARGIN_LSB inside the band's range). Outputs are checked known
// at every reference edge once reset has been applied (a count, checked once a case). The
// code-update flag upd is checked 0 in reset with the other reset values, and toggled at every
// active edge out of reset: each rising edge of the reference after a falling edge that the
// logic ran out of reset must see it changed (the misses counted, checked once a case). The DCO
// model takes fine and prop only through its capture of upd (model/rnm/dco_rnm.sv).
// Closing line (one, always last):
//   tb: checks=NN failures=NN cases=NN cal_fail_flagged=N
// checks: checks made; failures: checks failed; cases: cases run; cal_fail_flagged: 1 when both
// out-of-band cases ended with cal_fail = 1 and no lock claimed. A watchdog stops a run that
// outlasts WATCHDOG_PS (a hang of the bench: no closing line, which the logic bench reports).
`timescale 1ps/1fs
module tb;
  import rnm_pkg::*;

  localparam real WINDOW_PS       = 25.0;      // lock window half-width (the transistor loop bench's)
  localparam real PPM_MAX         = 200.0;     // the specification's ratio error
  localparam real HOLD_PS         = 1.0e6;     // held window after each lock: 250 reference cycles
  localparam real LOCK_LIMIT_PS   = 16.0e6;    // cold start: settle and search (1.3 us), then lock
                                               // (four times the specification's 4 us from the preset band)
  localparam real RELOCK_LIMIT_PS = 8.0e6;     // a re-lock after a disturbance
  localparam real PHASE_STEP_PS   = 100.0;     // the specification's least reference phase step (loop rows)
  localparam real DCO_SMALL_FRAC  = 0.003;     // 0.3 % of the period: about 17 fine LSB, tracked
  localparam real DCO_STEP_FRAC   = 0.02;      // 2 % of the period: far outside the lock
  localparam real NOISE_HIGH      = 2.0;       // DCO noise raised to twice the budget's estimate (the
                                               // parameter file's jitter_ref_ps); at 3 times and more the
                                               // lock detector claimed no lock within 10 us at tt, and the
                                               // self-adjustment acts only while locked (+noise_high=
                                               // overrides while designing)
  localparam real NOISE_LIMIT_PS  = 24.0e6;    // time-out of a mode step of noise_adjust: the loop re-locks
                                               // after lp is loaded (about 2 us), then noise_confirm = 6
                                               // windows of 256 cycles in a row (6.1 us), with room for
                                               // windows inside the band that restart them. With
                                               // +only=noise_adjust, seeds 1 to 8 at tt, ss, ff: the noiseless
                                               // step 5.17 to 15.41 us after the held window, the doubled
                                               // noise's 8.16 to 11.75 us; 10 us sufficed for the one-window
                                               // rule, 16 us for 4 windows (seeds 1 to 12: 3.12 and 6.11 to
                                               // 10.21 us)
  localparam int  BAND_MARGIN_LSB = 16;        // lock_detect's margin from the ends (LOCK_EDGE reset value)
  localparam real WATCHDOG_PS     = 800.0e6;   // the cases' simulated time: about 410 us at tt
  localparam int  WD_LIMIT_EDGES  = 600;       // a stopped DCO's bias off within this many edges
  localparam int  WD_OFF_MIN      = 8;         // and off for at least this many
  localparam int  WD_END_LSB      = 40;        // targets this far inside the ends of a band (above
                                               // LOCK_EDGE 16, so that lock can be claimed)
  localparam real WD_START_PS     = 2 * 8 * TREF_PS;   // the start allowance at WDOG's reset value
  localparam real START_EARLY_PS  = 24.0e3;    // the DCO's start after en rises: a first fb edge
                                               // from 24 ns on (past the previous 24 ns allowance)
  localparam real START_INSIDE_PS = 54.0e3;    // first fb edge from 54 ns on: inside 64 ns by the
                                               // start's N = 20 DCO cycles (about 6 ns at 1.5 x)
  localparam real START_LATE_PS   = 68.0e3;    // first fb edge from 68 ns on: 4 ns beyond

  // ---- the logic and the models ----
  logic        ref_clk = 1'b0, rst_n = 1'b1, sgn;
  logic        reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic [2:0]  band;
  logic [9:0]  fine;
  logic [1:0]  rband;
  logic [3:0]  nsel;
  logic        prop, upd, lp, en, lock, lol, cal_fail;
  logic        dco_clk, fb;
  logic        dco_latch = 1'b0;          // a rising edge latches the DCO model (stops it until en falls)
  logic        sgn_hold = 1'b0, sgn_held = 1'b0, sgn_dut;
  assign sgn_dut = sgn_hold ? sgn_held : sgn;   // the decision held as a stopped DCO leaves it
  logic        fb_blind = 1'b0, blind_clk = 1'b0, fb_dut;
  always #2000 blind_clk = ~blind_clk;          // 250 MHz, free-running (+only=wdog_blind)
  assign fb_dut = fb_blind ? blind_clk : fb;

  oscsampclk_ctrl dut (
    .clk(ref_clk), .rst_n, .sgn(sgn_dut), .fb(fb_dut), .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .fine, .prop, .upd, .rband, .lp, .en, .lock, .lol, .cal_fail, .nsel
  );
  // the DCO model's bias: en, its rise delayed by start_delay_ps (wdog_start; 0: en itself)
  real  start_delay_ps = 0.0;
  logic en_dco;
  real  t_en_rise = -1.0, t_fb_first = -1.0;   // the last rise of en, and fb's first rise after it
  real  fb_firsts[$];                         // each start's t_fb_first at en's fall (-1: none)
  always @(en) if (en !== 1'b1 || start_delay_ps == 0.0) en_dco = en;
  always @(posedge en) begin
    t_en_rise = $realtime;
    t_fb_first = -1.0;
  end
  always @(negedge en) if (t_en_rise >= 0.0) fb_firsts.push_back(t_fb_first);
  always @(posedge fb) if (en === 1'b1 && t_en_rise >= 0.0 && t_fb_first < 0.0) t_fb_first = $realtime - t_en_rise;
  initial forever begin
    real t_go;
    @(posedge en);
    t_go = $realtime + start_delay_ps;
    while (start_delay_ps > 0.0 && en === 1'b1 && $realtime < t_go) begin
      #(t_go - $realtime);
      if (t_en_rise + start_delay_ps > t_go) t_go = t_en_rise + start_delay_ps;   // en rose again
    end
    if (start_delay_ps > 0.0 && en === 1'b1) en_dco = 1'b1;
  end
  dco_rnm u_dco (.en(en_dco), .lp, .band, .fine, .prop, .upd, .rband, .latch(dco_latch), .clk_o(dco_clk));
  div_rnm u_div (.clk_i(dco_clk), .nsel, .fb_o(fb));
  // a stopped DCO leaves the detector's reference edge waiting for a feedback edge through the
  // watchdog's stop and restart (about 100 ns): its range check at 1 us
  pfd_rnm #(.D_MAX_PS(1.0e6)) u_pfd (.ref_i(ref_clk), .fb_i(fb), .sgn_o(sgn));

  // ---- the reference: 250 MHz, edges at absolute times, shifted by ref_shift_ps ----
  real    ref_shift_ps = 0.0;
  longint ref_k = 0;
  initial begin
    real t;
    forever begin
      t = 1000.0 + ref_k * TREF_PS + ref_shift_ps;
      #(t - $realtime) ref_clk = 1'b1;
      #(t + 0.5 * TREF_PS - $realtime) ref_clk = 1'b0;
      ref_k++;
    end
  end

  // ---- bookkeeping ----
  int    checks = 0, failures = 0, cases = 0, cal_fail_flagged = 0, case_failures = 0;
  string case_name = "";
  string missed[$];
  int    lock_rises = 0, lol_rises = 0, unknown_cycles = 0;
  int    upd_edges = 0, upd_missed = 0;   // edges out of reset that must toggle upd, and misses
  int    wd_events = 0, wd_expected = 0;   // the watchdog's stops in this case; the case's own
  bit    watch_known = 1'b0;
  real   offset_ps;
  real   noise_high = NOISE_HIGH;
  string only = "";   // +only=NAME runs that case alone (while designing; the bench runs all)
  int    oob_missed = 0;

  always @(posedge lock) lock_rises++;
  always @(posedge lol)  lol_rises++;
  always @(negedge ref_clk) if (rst_n === 1'b1 && dut.wd_event === 1'b1) wd_events++;
  // the longest run of one decision read while the DCO runs (en 1, the model not latched, the
  // decision not held), by the sequencer's state: what a watchdog on the decisions alone would
  // have to tell from a stop (printed at the end, not a check)
  int run_now = 0;
  int run_max[8];   // 2-state: 0 at time 0
  logic sgn_last = 1'b0;
  always @(negedge ref_clk)
    if (rst_n === 1'b1 && en === 1'b1 && !sgn_hold && !u_dco.latched && u_dco.running) begin
      run_now = (sgn_dut === sgn_last) ? run_now + 1 : 1;
      sgn_last = sgn_dut;
      if (run_now > run_max[dut.u_seq.state_q]) run_max[dut.u_seq.state_q] = run_now;
    end else run_now = 0;
  always @(posedge ref_clk)
    if (watch_known && (^{band, fine, prop, upd, rband, lp, en, lock, lol, cal_fail, nsel, reg_rdata}) === 1'bx)
      unknown_cycles++;
  // upd toggled by every falling edge that found the logic out of reset (rst_ni high at the
  // rising edge before it and still high after it: no reset in between)
  logic upd_last = 1'b0, rst_ni_last = 1'b0;
  always @(posedge ref_clk) begin
    if (rst_ni_last === 1'b1 && dut.rst_ni === 1'b1) begin
      upd_edges++;
      if (upd !== ~upd_last) upd_missed++;
    end
    upd_last = upd;
    rst_ni_last = dut.rst_ni;
  end

  // +trace: one line every 32 reference cycles (for reading a run, not a check), with the last
  // 32 decisions that the logic read (oldest first)
  logic [31:0] sgn_hist = '0;
  always @(negedge ref_clk) sgn_hist <= {sgn_hist[30:0], sgn};
  initial begin
    if ($test$plusargs("trace"))
      forever begin
        repeat (32) @(negedge ref_clk);
        $display("trace t=%0.3f us band=%0d fine=%0d lp=%0d en=%0d nsel=%b lock=%b lol=%b cal_fail=%b phase=%0.1f ps period=%0.3f ps state=%0d noise_cnt=%0d sgn=%b",
                 $realtime * 1e-6, band, fine, lp, en, nsel, lock, lol, cal_fail, u_pfd.phase_ps, u_dco.period_ps,
                 dut.u_seq.state_q, dut.u_noise.cnt_o, sgn_hist);
      end
  end

  initial begin
    #(WATCHDOG_PS);
    $display("tb: watchdog: the run passed %0.0f us in case %s", WATCHDOG_PS * 1e-6, case_name);
    $fatal(1, "tb: watchdog");
  end

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      case_failures++;
    end
    $display("tb: %-16s %s  %s  (t = %0.3f us)", case_name, ok ? "pass" : "FAIL", what, $realtime * 1e-6);
  endtask

  task automatic begin_case(string name);
    case_name = name;
    case_failures = 0;
    cases++;
    u_dco.t0_scale = 1.0;
    u_dco.offset_ps = 0.0;
    u_dco.jitter_scale = 1.0;
    wd_events = 0;
    wd_expected = 0;
    sgn_hold = 1'b0;
    $display("tb: ---- case %0d: %s ----", cases, name);
  endtask

  task automatic end_case();
    if (wd_expected == 0)
      check(wd_events == 0, $sformatf("the watchdog never acted (%0d stops)", wd_events));
    check(unknown_cycles == 0, $sformatf("outputs known at every reference edge (%0d unknown)", unknown_cycles));
    unknown_cycles = 0;
    check(upd_edges > 0 && upd_missed == 0, $sformatf("upd toggled at every edge out of reset (%0d edges, %0d missed)",
                                                      upd_edges, upd_missed));
    upd_edges = 0;
    upd_missed = 0;
    if (case_failures != 0) missed.push_back(case_name);
  endtask

  // ---- the register port (map and reset values: rtl/regs.sv's header) ----
  // A write: reg_we high from 100 ps after a rising edge of the reference to 100 ps after the
  // next, so exactly one falling edge (the logic's active edge) samples it.
  task automatic reg_write(int addr, int data);
    @(posedge ref_clk);
    #(100.0);
    reg_addr = 5'(addr);
    reg_wdata = 16'(data);
    reg_we = 1'b1;
    @(posedge ref_clk);
    #(100.0);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(int addr, output int data);
    @(posedge ref_clk);
    #(100.0);
    reg_addr = 5'(addr);
    #(100.0);
    data = reg_rdata;
  endtask

  localparam int A_CTRL = 'h00, A_NDIV = 'h01, A_PRESET = 'h02, A_STATUS = 'h14;
  localparam int C_EN = 1, C_SKIP = 2, C_DSM = 4, C_NOISE = 8, C_LP = 16, C_RBAND1 = 32;

  // bias off (the sequencer to OFF), the ratio and the presets, then bias on: the sequence
  // starts again (band search unless skip)
  task automatic configure(int n, bit lp_v, bit skip, int band_v, int fine_v, bit noise);
    reg_write(A_CTRL, C_DSM | C_RBAND1);
    reg_write(A_NDIV, n);
    reg_write(A_PRESET, (band_v << 10) | fine_v);
    reg_write(A_CTRL, C_EN | C_DSM | C_RBAND1 | (skip ? C_SKIP : 0) | (noise ? C_NOISE : 0) | (lp_v ? C_LP : 0));
  endtask

  // the bias mode register and the noise self-adjustment's enable, the rest of CTRL kept
  task automatic set_lp(bit lp_v, bit noise);
    int v;
    reg_read(A_CTRL, v);
    reg_write(A_CTRL, (v & ~(C_LP | C_NOISE)) | (lp_v ? C_LP : 0) | (noise ? C_NOISE : 0));
  endtask

  // the outputs' reset values (rtl/oscsampclk_ctrl.sv's header): en 0, lp 0, rband 1, band 2,
  // fine 512, prop 1, upd 0, lock 0, lol 0, cal_fail 0, nsel 0000 (N = 16)
  function automatic bit at_reset_values();
    return en === 1'b0 && lp === 1'b0 && rband === 2'd1 && band === 3'd2 && fine === 10'd512 &&
           prop === 1'b1 && upd === 1'b0 && lock === 1'b0 && lol === 1'b0 && cal_fail === 1'b0 && nsel === 4'b0000;
  endfunction

  // ---- reset: rst_n falls 1 ns after a reference rising edge, stays low for 3 reference cycles
  // (the logic sees clock edges while it is low), rises 1 ns after a rising edge ----
  task automatic apply_reset();
    @(posedge ref_clk);
    #(1000.0) rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #(500.0);
    check(at_reset_values(), $sformatf("outputs at reset values during reset (en=%b lp=%b rband=%0d band=%0d fine=%0d prop=%b upd=%b lock=%b lol=%b cal_fail=%b nsel=%b)",
                                       en, lp, rband, band, fine, prop, upd, lock, lol, cal_fail, nsel));
    check((^{band, fine, prop, upd, rband, lp, en, lock, lol, cal_fail, nsel}) !== 1'bx, "outputs known during reset");
    #(500.0) rst_n = 1'b1;
    watch_known = 1'b1;
    repeat (3) @(posedge ref_clk);   // the logic leaves reset at the second falling edge
  endtask

  // ---- the table: which bands hold the target period of ratio n in mode lp_v ----
  function automatic real t0_of(int l, int b);
    return real_in($sformatf("t0_ps_lp%0d_band%0d", l, b), 100.0, 1000.0) * u_dco.t0_scale;
  endfunction
  function automatic real tfine_of(int l, int b);
    return real_in($sformatf("tfine_ps_lp%0d_band%0d", l, b), 0.001, 1.0) * u_dco.t0_scale;
  endfunction
  function automatic real target_code(int n, int l, int b);   // fine code of the target, prop at 1/2
    real tprop;
    tprop = real_in($sformatf("tprop_ps_lp%0d", l), 0.0, 1.0) * u_dco.t0_scale;
    return (TREF_PS / n - t0_of(l, b) - 0.5 * tprop) / tfine_of(l, b);
  endfunction
  function automatic int bands_holding(int n, int l);
    int mask;
    real c;
    mask = 0;
    for (int b = 0; b < 8; b++) begin
      c = target_code(n, l, b);
      if (c >= BAND_MARGIN_LSB && c <= 1023 - BAND_MARGIN_LSB) mask |= 1 << b;
    end
    return mask;
  endfunction

  // ---- measurements ----
  // wait for lock (checked once a reference cycle); t_lock < 0 when the limit passed
  task automatic wait_lock(real limit_ps, output real t_lock);
    real t_start;
    t_start = $realtime;
    t_lock = -1.0;
    while ($realtime - t_start < limit_ps) begin
      @(negedge ref_clk);
      if (lock === 1'b1) begin
        t_lock = $realtime - t_start;
        break;
      end
    end
  endtask

  // the held window: mean frequency from the DCO's edges, phase error, lock and lol
  task automatic hold(real dur_ps, int n, output real ppm, output real dev_max, output bit held);
    longint e_a;
    real    t_a, t_end, dev;
    int     lols;
    @(posedge dco_clk);
    e_a = u_dco.edges;
    t_a = $realtime;
    t_end = t_a + dur_ps;
    dev_max = 0.0;
    held = 1'b1;
    lols = lol_rises;
    while ($realtime < t_end) begin
      @(negedge ref_clk);
      dev = u_pfd.phase_ps - offset_ps;
      if (dev < 0) dev = -dev;
      if (dev > dev_max) dev_max = dev;
      if (lock !== 1'b1) held = 1'b0;
    end
    if (lol_rises != lols) held = 1'b0;
    @(posedge dco_clk);
    ppm = ((u_dco.edges - e_a) * TREF_PS / (($realtime - t_a) * n) - 1.0) * 1.0e6;
  endtask

  // lock within the limit, then the held window's checks
  task automatic expect_lock(real limit_ps, int n, string what);
    real t_lock, ppm, dev;
    bit  held;
    wait_lock(limit_ps, t_lock);
    check(t_lock >= 0.0, $sformatf("%s: lock within %0.1f us (%0.3f us)", what, limit_ps * 1e-6, t_lock * 1e-6));
    if (t_lock < 0.0) return;
    check(cal_fail === 1'b0, $sformatf("%s: no cal_fail", what));
    hold(HOLD_PS, n, ppm, dev, held);
    check(held, $sformatf("%s: lock held over %0.1f us, no lol", what, HOLD_PS * 1e-6));
    check(ppm <= PPM_MAX && ppm >= -PPM_MAX,
          $sformatf("%s: frequency N x 250 MHz within %0.0f ppm (%0.2f ppm)", what, PPM_MAX, ppm));
    check(dev <= WINDOW_PS, $sformatf("%s: phase error within +-%0.0f ps of the offset (%0.2f ps)", what, WINDOW_PS, dev));
  endtask

  // the phase error stays in the window for 50 reference cycles in a row within limit_ps;
  // returns the time from the call to the first of those cycles, or -1
  task automatic wait_settle(real limit_ps, output real t_settle);
    real t0, dev;
    int  quiet;
    t0 = $realtime;
    quiet = 0;
    t_settle = -1.0;
    while ($realtime - t0 < limit_ps) begin
      @(negedge ref_clk);
      dev = u_pfd.phase_ps - offset_ps;
      if (dev < 0) dev = -dev;
      quiet = (dev <= WINDOW_PS) ? quiet + 1 : 0;
      if (quiet == 50) begin
        t_settle = $realtime - t0 - 50 * TREF_PS;
        break;
      end
    end
  endtask

  // after a disturbance: the phase settles in the window first (a claim that outlived the
  // disturbance is not taken for a new lock), then lock and the held window's checks
  task automatic expect_relock(real limit_ps, int n, string what);
    real t_settle;
    wait_settle(limit_ps, t_settle);
    check(t_settle >= 0.0, $sformatf("%s: phase settled in the window within %0.1f us (%0.3f us)",
                                     what, limit_ps * 1e-6, t_settle * 1e-6));
    if (t_settle < 0.0) return;
    expect_lock(limit_ps, n, what);
  endtask

  task automatic expect_band(int n);
    int mask;
    mask = bands_holding(n, lp);
    check(band !== 3'bx && mask[band], $sformatf("band found %0d holds N = %0d (bands that hold it: %b, its code there %0.1f)",
                                                  band, n, mask[7:0], target_code(n, lp, band)));
  endtask

  // the register port's read-back: NDIV holds n, STATUS's lock, lol, cal_fail, lp and band
  // bits equal the outputs
  task automatic expect_status(int n);
    int v, st;
    reg_read(A_NDIV, v);
    reg_read(A_STATUS, st);
    check(v == n && st[0] === lock && st[1] === lol && st[2] === cal_fail && st[3] === lp && st[10:8] === band,
          $sformatf("registers read back: NDIV %0d, STATUS %h (lock %b lol %b cal_fail %b lp %b band %0d)",
                    v, st, lock, lol, cal_fail, lp, band));
  endtask

  // ---- the cases ----
  // lock from a cold start with the band search, noise self-adjustment off unless asked
  task automatic start_and_lock(int n, bit lp_v, bit noise, string what);
    apply_reset();
    configure(n, lp_v, 1'b0, 0, 512, noise);
    repeat (2) @(posedge ref_clk);
    check(nsel !== 4'bx && lp === lp_v, $sformatf("%s: nsel known, lp = %0d", what, lp_v));
    expect_lock(LOCK_LIMIT_PS, n, what);
  endtask

  task automatic cold_start(int n);
    begin_case($sformatf("cold_start_n%0d", n));
    start_and_lock(n, 1'b0, 1'b0, $sformatf("N = %0d", n));
    expect_band(n);
    expect_status(n);
    end_case();
  endtask

  task automatic case_phase_step();
    real t_settle, dev, ppm;
    int  lols;
    bit  held;
    begin_case("phase_step");
    start_and_lock(16, 1'b0, 1'b0, "N = 16");
    lols = lol_rises;
    @(posedge ref_clk);
    #(100.0);
    ref_shift_ps += PHASE_STEP_PS;
    wait_settle(4.0e6, t_settle);
    check(t_settle >= 0.0, $sformatf("re-settled in the window after a %0.0f ps reference step (%0.3f us)",
                                     PHASE_STEP_PS, t_settle * 1e-6));
    check(lol_rises == lols && lock === 1'b1, "no loss of lock claimed for the step");
    hold(HOLD_PS, 16, ppm, dev, held);
    check(held && ppm <= PPM_MAX && ppm >= -PPM_MAX && dev <= WINDOW_PS,
          $sformatf("held after the step (%0.2f ppm, phase within %0.2f ps)", ppm, dev));
    end_case();
  endtask

  task automatic case_ratio_step();
    begin_case("ratio_step");
    start_and_lock(16, 1'b0, 1'b0, "N = 16");
    configure(18, 1'b0, 1'b0, 0, 512, 1'b0);   // N written, the sequence restarted (bias off, on)
    check(nsel === 4'b0001, $sformatf("nsel for N = 18 (%b)", nsel));
    expect_lock(LOCK_LIMIT_PS, 18, "N 16 -> 18");
    expect_band(18);
    end_case();
  endtask

  // the DCO's period stepped by frac (sign chosen to move the fine code toward mid-code)
  task automatic dco_step(real frac);
    u_dco.offset_ps = ((fine > 10'd512) ? 1.0 : -1.0) * frac * TREF_PS / 16;
  endtask

  task automatic case_dco_step();
    begin_case("dco_step");
    start_and_lock(16, 1'b0, 1'b0, "N = 16");
    dco_step(DCO_SMALL_FRAC);
    expect_relock(RELOCK_LIMIT_PS, 16, $sformatf("after a %0.2f %% DCO step", DCO_SMALL_FRAC * 100));
    end_case();
  endtask

  task automatic case_lol();
    real t0, t_lol;
    int  lols;
    begin_case("lol_reacquire");
    start_and_lock(16, 1'b0, 1'b0, "N = 16");
    lols = lol_rises;
    dco_step(DCO_STEP_FRAC);
    t0 = $realtime;
    t_lol = -1.0;
    while ($realtime - t0 < 2.0e6) begin
      @(negedge ref_clk);
      if (lol_rises != lols && lock === 1'b0) begin
        t_lol = $realtime - t0;
        break;
      end
    end
    check(t_lol >= 0.0, $sformatf("lock dropped and lol raised after a %0.1f %% DCO step (%0.3f us)",
                                  DCO_STEP_FRAC * 100, t_lol * 1e-6));
    expect_relock(RELOCK_LIMIT_PS, 16, "re-acquired");
    check(lol === 1'b0, "lol cleared by the new lock");
    end_case();
  endtask

  task automatic case_mode_switch();
    begin_case("mode_switch");
    start_and_lock(16, 1'b0, 1'b0, "N = 16, lp = 0");
    set_lp(1'b1, 1'b0);
    repeat (2) @(posedge ref_clk);
    check(lp === 1'b1, "lp follows the register to 1");
    expect_relock(RELOCK_LIMIT_PS, 16, "N = 16 in lp = 1");
    set_lp(1'b0, 1'b0);
    repeat (2) @(posedge ref_clk);
    check(lp === 1'b0, "lp follows the register back to 0");
    expect_relock(RELOCK_LIMIT_PS, 16, "N = 16 in lp = 0 again");
    end_case();
  endtask

  // wait until lp shows v, within limit_ps
  task automatic wait_lp(bit v, real limit_ps, output real t_step);
    real t0;
    t0 = $realtime;
    t_step = -1.0;
    while ($realtime - t0 < limit_ps) begin
      @(negedge ref_clk);
      if (lp === v) begin
        t_step = $realtime - t0;
        break;
      end
    end
  endtask

  task automatic case_noise_adjust();
    real t_step;
    int  noise_cfg;
    begin_case("noise_adjust");
    // (a) the DCO's noise removed, starting in the low-noise mode: the limit cycle dominates the
    // decisions, so the search must step to the low-power mode
    u_dco.jitter_scale = 0.0;
    start_and_lock(16, 1'b0, 1'b1, "N = 16, lp = 0, self-adjustment on, DCO noise removed");
    // while designing: another NOISE_CFG, the whole word (hys [7:0], lag [10:8], confirm [14:12];
    // the reset value is 24584 = 0x6008)
    if ($value$plusargs("noise_cfg=%d", noise_cfg)) begin
      reg_write('h13, noise_cfg);
      $display("tb: NOISE_CFG written %h", noise_cfg);
    end
    wait_lp(1'b1, NOISE_LIMIT_PS, t_step);
    check(t_step >= 0.0, $sformatf("DCO noise removed: lp stepped to the low-power mode 1 (%0.3f us, count %0d of 256)",
                                   t_step * 1e-6, dut.u_noise.cnt_o));
    // (b) lp loaded at 1 (search off, then on again), the DCO's noise raised: the search must
    // step to the low-noise mode
    set_lp(1'b1, 1'b0);
    u_dco.jitter_scale = noise_high;
    set_lp(1'b1, 1'b1);
    repeat (2) @(posedge ref_clk);
    check(lp === 1'b1, "lp loaded at 1 with the search restarted");
    wait_lp(1'b0, NOISE_LIMIT_PS, t_step);
    check(t_step >= 0.0, $sformatf("DCO noise x%0.1f: lp stepped to the low-noise mode 0 (%0.3f us, count %0d of 256)",
                                   noise_high, t_step * 1e-6, dut.u_noise.cnt_o));
    // (c) the search off, the DCO's own noise: locked in the register's mode
    u_dco.jitter_scale = 1.0;
    set_lp(1'b0, 1'b0);
    expect_relock(RELOCK_LIMIT_PS, 16, "self-adjustment off, lp = 0");
    end_case();
  endtask

  task automatic case_reset_locked();
    int rises;
    begin_case("reset_locked");
    start_and_lock(16, 1'b0, 1'b0, "N = 16");
    rises = lock_rises;
    apply_reset();   // checks the reset values while rst_n is low
    check(lock === 1'b0 && lol === 1'b0 && cal_fail === 1'b0, "lock, lol, cal_fail low after the reset");
    check(dut.u_seq.state_q !== 3'd5 && dut.u_seq.state_q !== 3'd6, "the sequence restarted (not in the loop states)");
    // the design's settings from reset (N = 16, search on): no register written
    expect_lock(LOCK_LIMIT_PS, 16, "after the reset, at the reset settings");
    check(lock_rises == rises + 1, "lock rose once after the reset");
    end_case();
  endtask

  // every period scaled so that no band reaches N: for N = 20 the fastest code of either mode is
  // 10 % slower than 5 GHz, for N = 12 the slowest 10 % faster than 3 GHz
  task automatic case_out_of_band(int n);
    real t0, edge_ps, s0, s1;
    int  rises;
    bit  failed;
    begin_case($sformatf("out_of_band_n%0d", n));
    if (n == 20) begin
      s0 = t0_of(0, 0);
      s1 = t0_of(1, 0);
      edge_ps = s0 < s1 ? s0 : s1;
      u_dco.t0_scale = 1.10 * (TREF_PS / n) / edge_ps;
    end else begin
      s0 = t0_of(0, 7) + 1023 * tfine_of(0, 7) + real_in("tprop_ps_lp0", 0.0, 1.0);
      s1 = t0_of(1, 7) + 1023 * tfine_of(1, 7) + real_in("tprop_ps_lp1", 0.0, 1.0);
      edge_ps = s0 > s1 ? s0 : s1;
      u_dco.t0_scale = 0.90 * (TREF_PS / n) / edge_ps;
    end
    check(bands_holding(n, 0) == 0 && bands_holding(n, 1) == 0,
          $sformatf("no band holds N = %0d after scaling every period by %0.3f", n, u_dco.t0_scale));
    apply_reset();
    rises = lock_rises;
    configure(n, 1'b0, 1'b0, 0, 512, 1'b0);
    t0 = $realtime;
    failed = 1'b0;
    while ($realtime - t0 < LOCK_LIMIT_PS) begin
      @(negedge ref_clk);
      if (cal_fail === 1'b1) begin failed = 1'b1; break; end
    end
    // longer, to see that lock is not claimed after the flag either
    repeat (250) @(negedge ref_clk);
    check(failed && cal_fail === 1'b1, $sformatf("cal_fail raised (%0.3f us)", ($realtime - t0) * 1e-6 - 1.0));
    check(lock_rises == rises && lock === 1'b0, "lock never claimed");
    expect_status(n);
    if (!(failed && cal_fail === 1'b1 && lock_rises == rises && lock === 1'b0)) oob_missed++;
    end_case();
  endtask

  // ---- the watchdog ----
  localparam int A_SETTLE = 'h08, A_HOLD = 'h09, A_WDOG_CNT = 'h1C;
  localparam int S_SETTLE = 1, S_WAIT = 2, S_COUNT = 3, S_PRESET = 4, S_ACQ = 5, S_LOCKED = 6;

  // the DCO model latched at the next falling edge of the reference
  task automatic latch_dco();
    @(negedge ref_clk);
    #(100.0) dco_latch = 1'b1;
    #(100.0) dco_latch = 1'b0;
  endtask

  // from now, the edges until en falls (-1 past the limit) and how long it stays low (edges)
  task automatic wait_bias_pulse(output int to_off, output int off_len);
    to_off = -1;
    off_len = 0;
    for (int k = 1; k <= WD_LIMIT_EDGES; k++) begin
      @(negedge ref_clk);
      #(10.0);
      if (en === 1'b0) begin to_off = k; break; end
    end
    if (to_off < 0) return;
    while (en === 1'b0 && off_len < 4096) begin
      @(negedge ref_clk);
      #(10.0);
      off_len++;
    end
  endtask

  // wait (at most limit_ps) for the sequencer's state st (and, in ACQ, the loop filter's gear g:
  // 0 acquisition, 1 tracking; -1 either)
  task automatic wait_state(int st, int g, real limit_ps, output bit found);
    real t0;
    t0 = $realtime;
    found = 1'b0;
    while ($realtime - t0 < limit_ps) begin
      @(negedge ref_clk);
      #(10.0);
      if (dut.u_seq.state_q == st && (g < 0 || dut.gear == g)) begin found = 1'b1; break; end
    end
  endtask

  function automatic string state_name(int st, int g);
    case (st)
      S_SETTLE: return "SETTLE";
      S_WAIT:   return "WAIT";
      S_COUNT:  return "COUNT";
      S_PRESET: return "PRESET";
      S_ACQ:    return g == 0 ? "ACQ (acquisition gear)" : "ACQ (tracking gear)";
      S_LOCKED: return "LOCKED";
      default:  return "?";
    endcase
  endfunction

  task automatic case_wdog_states();
    int sts[7] = '{S_SETTLE, S_WAIT, S_COUNT, S_PRESET, S_ACQ, S_ACQ, S_LOCKED};
    int gs[7]  = '{-1, -1, -1, -1, 0, 1, -1};
    int to_off, off_len, worst_to, least_off;
    bit found;
    begin_case("wdog_states");
    wd_expected = 14;
    worst_to = 0;
    least_off = 1 << 30;
    for (int i = 0; i < 7; i++) begin
      for (int v = 0; v < 2; v++) begin
        sgn_hold = 1'b0;
        apply_reset();
        if (sts[i] == S_PRESET) reg_write(A_HOLD, 255);   // PRESET long enough to stop the DCO in it
        configure(16, 1'b0, 1'b0, 0, 512, 1'b0);
        wait_state(sts[i], gs[i], LOCK_LIMIT_PS, found);
        check(found, $sformatf("%s reached", state_name(sts[i], gs[i])));
        if (!found) continue;
        latch_dco();
        sgn_held = 1'(v);
        sgn_hold = 1'b1;
        wait_bias_pulse(to_off, off_len);
        check(to_off > 0 && off_len >= WD_OFF_MIN,
              $sformatf("stopped in %s, sgn held at %0d: en low %0d edges after the stop, for %0d edges",
                        state_name(sts[i], gs[i]), v, to_off, off_len));
        if (to_off > worst_to) worst_to = to_off;
        if (off_len < least_off) least_off = off_len;
        sgn_hold = 1'b0;
      end
    end
    check(wd_events == 14, $sformatf("14 stops, one each (%0d)", wd_events));
    $display("tb: wdog_states: en low at most %0d edges after a stop, for at least %0d edges", worst_to, least_off);
    end_case();
  endtask

  localparam int BLIND_EDGES = 40000;
  task automatic case_wdog_blind();
    int sts[7] = '{S_SETTLE, S_WAIT, S_COUNT, S_PRESET, S_ACQ, S_ACQ, S_LOCKED};
    int gs[7]  = '{-1, -1, -1, -1, 0, 1, -1};
    int n_fail, n_off;
    bit found;
    begin_case("wdog_blind");
    for (int i = 0; i < 7; i++)
      for (int v = 0; v < 2; v++) begin
        sgn_hold = 1'b0;
        fb_blind = 1'b0;
        apply_reset();
        if (sts[i] == S_PRESET) reg_write(A_HOLD, 255);
        configure(16, 1'b0, 1'b0, 0, 512, 1'b0);
        wait_state(sts[i], gs[i], LOCK_LIMIT_PS, found);
        if (!found) begin
          $display("tb: wdog_blind: %s not reached", state_name(sts[i], gs[i]));
          continue;
        end
        fb_blind = 1'b1;   // (the DCO model runs on: the logic sees only the held sgn and fb)
        sgn_held = 1'(v);
        sgn_hold = 1'b1;
        n_fail = -1;
        n_off = 0;
        for (int k = 1; k <= BLIND_EDGES && n_fail < 0; k++) begin
          @(negedge ref_clk);
          #(10.0);
          if (en === 1'b0) n_off++;
          if (cal_fail === 1'b1) n_fail = k;
        end
        $display("tb: wdog_blind: stopped in %s, sgn held at %0d: cal_fail after %0d edges (-1: not within %0d), en low at %0d edges",
                 state_name(sts[i], gs[i]), v, n_fail, BLIND_EDGES, n_off);
        sgn_hold = 1'b0;
        fb_blind = 1'b0;
      end
    end_case();
  endtask

  task automatic case_wdog_relock();
    int sts[3] = '{S_COUNT, S_ACQ, S_LOCKED};
    int to_off, off_len, v, rises;
    bit found;
    begin_case("wdog_relock");
    wd_expected = 3;
    for (int i = 0; i < 3; i++) begin
      apply_reset();   // (clears WDOG_CNT)
      configure(16, 1'b0, 1'b0, 0, 512, 1'b0);
      wait_state(sts[i], -1, LOCK_LIMIT_PS, found);
      check(found, $sformatf("%s reached", state_name(sts[i], 0)));
      if (!found) continue;
      rises = lock_rises;
      latch_dco();
      wait_bias_pulse(to_off, off_len);
      check(to_off > 0 && off_len >= WD_OFF_MIN,
            $sformatf("stopped in %s: en low %0d edges after the stop, for %0d edges",
                      state_name(sts[i], 0), to_off, off_len));
      // (in LOCKED the lock falls with the restart; then it must rise again)
      expect_lock(LOCK_LIMIT_PS, 16, $sformatf("after the stop in %s, no register written", state_name(sts[i], 0)));
      reg_read(A_WDOG_CNT, v);
      check(v[7:0] == 1 && v[11:8] == 0,
            $sformatf("WDOG_CNT counts the stop, its restart count cleared by the lock (reads %h)", v));
    end
    reg_read(A_STATUS, v);
    check(v[13] === 1'b1 && v[12] === 1'b0, $sformatf("STATUS: wd_seen 1, wd_fail 0 (%h)", v));
    reg_write(A_WDOG_CNT, 0);
    reg_read(A_WDOG_CNT, v);
    check(v == 0, $sformatf("a write to WDOG_CNT clears it (%h)", v));
    check(wd_events == 3, $sformatf("3 stops (%0d)", wd_events));
    end_case();
  endtask

  // the DCO model latched again at every start while keep_latched is 1
  bit keep_latched = 1'b0;
  always @(posedge en) if (keep_latched) begin
    #(20000.0) dco_latch = 1'b1;   // 5 reference cycles after the bias comes on
    #(100.0) dco_latch = 1'b0;
  end

  task automatic case_wdog_fail();
    real t0;
    int  v, st, rises;
    bit  failed;
    begin_case("wdog_fail");
    wd_expected = 4;
    apply_reset();
    rises = lock_rises;
    configure(16, 1'b0, 1'b0, 0, 512, 1'b0);
    keep_latched = 1'b1;
    latch_dco();
    t0 = $realtime;
    failed = 1'b0;
    while ($realtime - t0 < 4.0e6) begin
      @(negedge ref_clk);
      #(10.0);
      if (dut.u_seq.state_q == 3'd7) begin failed = 1'b1; break; end
    end
    keep_latched = 1'b0;
    repeat (20) @(negedge ref_clk);
    reg_read(A_STATUS, st);
    reg_read(A_WDOG_CNT, v);
    check(failed && st[12] === 1'b1 && st[14] === 1'b0 && st[2] === 1'b1 && cal_fail === 1'b1 && en === 1'b0,
          $sformatf("FAIL on the watchdog's cause: STATUS.wd_fail 1, reach_fail 0, cal_fail 1 on the pin, en 0 (%0.3f us; STATUS %h)",
                    ($realtime - t0) * 1e-6, st));
    check(v[7:0] == 4 && v[11:8] == 3, $sformatf("WDOG_CNT: 4 stops, 3 restarts (reads %h)", v));
    check(lock_rises == rises, "no lock claimed");
    check(wd_events == 4, $sformatf("4 stops (%0d)", wd_events));
    configure(16, 1'b0, 1'b0, 0, 512, 1'b0);   // en 0, then 1: the cause cleared, a new start
    reg_read(A_STATUS, st);
    check(st[12] === 1'b0 && st[2] === 1'b0, $sformatf("en written 0 clears wd_fail and cal_fail (STATUS %h)", st));
    expect_lock(LOCK_LIMIT_PS, 16, "started again by the host");
    end_case();
  endtask

  task automatic case_wdog_band_ends();
    int  ns[2] = '{12, 20};
    real s_want, t_want, tprop, code;
    int  v, fine_end, ends_locked;
    real t_lock, ppm, dev;
    bit  held;
    begin_case("wdog_band_ends");
    ends_locked = 0;
    for (int ni = 0; ni < 2; ni++)
      for (int l = 0; l < 2; l++) begin
        // (a) the codes held at each end of every band (SETTLE 1023 cycles, of which 300 watched)
        apply_reset();
        reg_write(A_SETTLE, 1023);
        for (int b = 0; b < 8; b++)
          for (int e = 0; e < 2; e++) begin
            fine_end = e ? 1023 : 0;
            configure(ns[ni], 1'(l), 1'b1, b, fine_end, 1'b0);
            repeat (300) @(negedge ref_clk);
            check(dut.u_seq.state_q == S_SETTLE && band == 3'(b) && fine == 10'(fine_end) && wd_events == 0,
                  $sformatf("N = %0d lp %0d band %0d fine %0d held (DCO %0.3f GHz, fb %0.1f MHz): no stop",
                            ns[ni], l, b, fine_end, 1.0e3 / u_dco.period_ps, 1.0e6 / (u_dco.period_ps * ns[ni])));
          end
        // (b) a lock from band b's mid-code to a target WD_END_LSB inside each end
        apply_reset();
        for (int b = 0; b < 8; b++)
          for (int e = 0; e < 2; e++) begin
            code = e ? 1023 - WD_END_LSB : WD_END_LSB;
            tprop = real_in($sformatf("tprop_ps_lp%0d", l), 0.0, 1.0);
            u_dco.t0_scale = 1.0;
            t_want = TREF_PS / ns[ni];
            s_want = t_want / (t0_of(l, b) + code * tfine_of(l, b) + 0.5 * tprop);
            u_dco.t0_scale = s_want;
            configure(ns[ni], 1'(l), 1'b1, b, 512, 1'b0);
            wait_lock(LOCK_LIMIT_PS, t_lock);
            if (t_lock >= 0.0) hold(HOLD_PS / 4, ns[ni], ppm, dev, held);
            check(t_lock >= 0.0 && held && wd_events == 0 && ppm <= PPM_MAX && ppm >= -PPM_MAX,
                  $sformatf("N = %0d lp %0d band %0d target at fine %0.0f: locked (%0.3f us, fine %0d, %0.1f ppm), no stop",
                            ns[ni], l, b, code, t_lock * 1e-6, fine, ppm));
            if (t_lock >= 0.0 && held) ends_locked++;
          end
        u_dco.t0_scale = 1.0;
      end
    reg_read(A_WDOG_CNT, v);
    check(v == 0, $sformatf("WDOG_CNT reads 0 (%h)", v));
    $display("tb: wdog_band_ends: %0d of 64 band-end targets locked", ends_locked);
    end_case();
  endtask

  // the start allowance: the DCO model's start delayed at every rise of en
  task automatic case_wdog_start();
    real delays[2] = '{START_EARLY_PS, START_INSIDE_PS};
    real t0, first_min;
    int  v, st, rises, n;
    bit  failed;
    begin_case("wdog_start");
    wd_expected = 4;
    for (int i = 0; i < 2; i++) begin
      apply_reset();
      start_delay_ps = delays[i];
      configure(20, 1'b0, 1'b0, 0, 512, 1'b0);
      expect_lock(LOCK_LIMIT_PS, 20, $sformatf("DCO started %0.0f ns after en", delays[i] * 1e-3));
      // (the start that locked: en has not fallen since configure raised it)
      check(wd_events == 0 && t_fb_first >= delays[i] && t_fb_first <= WD_START_PS - TREF_PS,
            $sformatf("first fb rise %0.3f ns after en's rise (from %0.0f ns on, at least a reference cycle inside the %0.0f ns allowance): no stop (%0d)",
                      t_fb_first * 1e-3, delays[i] * 1e-3, WD_START_PS * 1e-3, wd_events));
    end
    // beyond the allowance at every start: four stops, FAIL
    apply_reset();
    rises = lock_rises;
    start_delay_ps = START_LATE_PS;
    fb_firsts.delete();
    configure(20, 1'b0, 1'b0, 0, 512, 1'b0);
    t0 = $realtime;
    failed = 1'b0;
    while ($realtime - t0 < 4.0e6) begin
      @(negedge ref_clk);
      #(10.0);
      if (dut.u_seq.state_q == 3'd7) begin failed = 1'b1; break; end
    end
    repeat (20) @(negedge ref_clk);
    reg_read(A_STATUS, st);
    reg_read(A_WDOG_CNT, v);
    // the first fb rise of each start that ended (the one before configure's en 0 included)
    first_min = 1.0e12;
    n = 0;
    foreach (fb_firsts[k]) begin
      if (fb_firsts[k] >= 0.0 && fb_firsts[k] < first_min) first_min = fb_firsts[k];
      n++;
    end
    check(failed && st[12] === 1'b1 && st[14] === 1'b0 && cal_fail === 1'b1 && en === 1'b0 && v[7:0] == 4,
          $sformatf("DCO started %0.0f ns after en at every start: 4 stops (%0d), FAIL with wd_fail, cal_fail 1, en 0 (STATUS %h; earliest first fb rise of %0d starts %0.3f ns, or none)",
                    START_LATE_PS * 1e-3, v[7:0], st, n, first_min < 1.0e12 ? first_min * 1e-3 : -1.0));
    check(first_min >= WD_START_PS, $sformatf("no start's first fb rise within the allowance (earliest %0.3f ns)",
                                                 first_min < 1.0e12 ? first_min * 1e-3 : -1.0));
    check(lock_rises == rises, "no lock claimed");
    start_delay_ps = 0.0;
    configure(20, 1'b0, 1'b0, 0, 512, 1'b0);
    expect_lock(LOCK_LIMIT_PS, 20, "the DCO on time again, started by the host");
    check(wd_events == 4, $sformatf("4 stops in all (%0d)", wd_events));
    end_case();
  endtask

  // a claimed lock dropped by the sequencer raises lol
  localparam int A_NDIV_W = 'h01;
  task automatic case_wdog_lol();
    int to_off, off_len, st;
    bit lol_at_drop;
    begin_case("wdog_lol");
    wd_expected = 1;
    start_and_lock(16, 1'b0, 1'b0, "N = 16");
    check(lol === 1'b0, "locked, lol 0");
    latch_dco();
    lol_at_drop = 1'b0;
    for (int k = 0; k < WD_LIMIT_EDGES && lock === 1'b1; k++) @(negedge ref_clk);
    #(10.0);
    @(negedge ref_clk);
    #(10.0);
    lol_at_drop = (lock === 1'b0 && lol === 1'b1);
    reg_read(A_STATUS, st);
    check(lol_at_drop && st[1] === 1'b1, $sformatf("DCO latched while locked: the restart drops lock and raises lol (STATUS %h)", st));
    wait_bias_pulse(to_off, off_len);
    expect_lock(LOCK_LIMIT_PS, 16, "after the restart, no register written");
    check(lol === 1'b0, "lol falls at the new lock");
    reg_write(A_NDIV_W, 18);   // a new N with the bias kept on: the sequence restarts
    repeat (3) @(negedge ref_clk);
    #(10.0);
    check(lock === 1'b0 && lol === 1'b1, $sformatf("a new N while locked: lock dropped with lol raised (lock %b lol %b)", lock, lol));
    expect_lock(LOCK_LIMIT_PS, 18, "N 16 -> 18 with the bias kept on");
    check(lol === 1'b0, "lol falls at the lock at N = 18");
    end_case();
  endtask

  // a FAIL of the target out of reach, watched
  task automatic case_wdog_cal_fail();
    real t0, edge_ps, s0, s1;
    int  st, to_off, n_on;
    bit  failed;
    begin_case("wdog_cal_fail");
    wd_expected = 1;
    s0 = t0_of(0, 0);
    s1 = t0_of(1, 0);
    edge_ps = s0 < s1 ? s0 : s1;
    u_dco.t0_scale = 1.10 * (TREF_PS / 20) / edge_ps;
    apply_reset();
    configure(20, 1'b0, 1'b0, 0, 512, 1'b0);
    t0 = $realtime;
    failed = 1'b0;
    while ($realtime - t0 < LOCK_LIMIT_PS) begin
      @(negedge ref_clk);
      if (cal_fail === 1'b1) begin failed = 1'b1; break; end
    end
    repeat (20) @(negedge ref_clk);
    reg_read(A_STATUS, st);
    check(failed && st[14] === 1'b1 && st[12] === 1'b0 && en === 1'b1 && wd_events == 0,
          $sformatf("out of reach: cal_fail, STATUS.reach_fail 1, wd_fail 0, en 1, no stop (STATUS %h)", st));
    latch_dco();
    to_off = -1;
    for (int k = 1; k <= WD_LIMIT_EDGES && to_off < 0; k++) begin
      @(negedge ref_clk);
      #(10.0);
      if (en === 1'b0) to_off = k;
    end
    n_on = 0;
    repeat (100) begin
      @(negedge ref_clk);
      #(10.0);
      if (en !== 1'b0) n_on++;
    end
    reg_read(A_STATUS, st);
    check(to_off > 0 && n_on == 0 && dut.u_seq.state_q == 3'd7 && cal_fail === 1'b1 && st[14] === 1'b1 && st[12] === 1'b1,
          $sformatf("the DCO stopped in that FAIL: en 0 %0d edges after the stop and kept 0 (%0d edges not), FAIL kept, reach_fail and wd_fail (STATUS %h)",
                    to_off, n_on, st));
    check(wd_events == 1, $sformatf("one stop, no restart (%0d)", wd_events));
    u_dco.t0_scale = 1.0;
    configure(20, 1'b0, 1'b0, 0, 512, 1'b0);
    expect_lock(LOCK_LIMIT_PS, 20, "the periods back, started by the host");
    end_case();
  endtask

  initial begin
    string corner;
    offset_ps = real_in("pfd_offset_ps", -100.0, 100.0);
    corner = text("corner");
    $display("tb: parameters %s, corner %s, seed %0d", rnm_pkg::path, corner, u_dco.seed);
    if ($value$plusargs("noise_high=%f", noise_high)) $display("tb: DCO noise raised x%0.2f in noise_adjust", noise_high);
    void'($value$plusargs("only=%s", only));
    if (only == "" || only == "cold_start_n12") cold_start(12);
    if (only == "" || only == "cold_start_n20") cold_start(20);
    if (only == "" || only == "phase_step")     case_phase_step();
    if (only == "" || only == "ratio_step")     case_ratio_step();
    if (only == "" || only == "dco_step")       case_dco_step();
    if (only == "" || only == "lol_reacquire")  case_lol();
    if (only == "" || only == "mode_switch")    case_mode_switch();
    if (only == "" || only == "noise_adjust")   case_noise_adjust();
    if (only == "" || only == "reset_locked")   case_reset_locked();
    if (only == "" || only == "out_of_band_n20") case_out_of_band(20);
    if (only == "" || only == "out_of_band_n12") case_out_of_band(12);
    if (only == "" || only == "wdog_states")    case_wdog_states();
    if (only == "" || only == "wdog_relock")    case_wdog_relock();
    if (only == "" || only == "wdog_fail")      case_wdog_fail();
    if (only == "" || only == "wdog_band_ends") case_wdog_band_ends();
    if (only == "" || only == "wdog_start")     case_wdog_start();
    if (only == "" || only == "wdog_lol")       case_wdog_lol();
    if (only == "" || only == "wdog_cal_fail")  case_wdog_cal_fail();
    if (only == "wdog_blind")                   case_wdog_blind();
    cal_fail_flagged = (oob_missed == 0 && (only == "" || only.substr(0, 10) == "out_of_band")) ? 1 : 0;
    $display("tb: longest run of one decision with the DCO running: SETTLE %0d WAIT %0d COUNT %0d PRESET %0d ACQ %0d LOCKED %0d FAIL %0d",
             run_max[1], run_max[2], run_max[3], run_max[4], run_max[5], run_max[6], run_max[7]);
    foreach (missed[i]) $display("tb: missed case: %s", missed[i]);
    $display("tb: checks=%0d failures=%0d cases=%0d cal_fail_flagged=%0d", checks, failures, cases, cal_fail_flagged);
    $finish;
  end
endmodule
