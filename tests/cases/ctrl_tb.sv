// ctrl_tb: unit bench of rtl/oscsampclk_ctrl.sv with the per-cycle loop stand-in of
// loop_model.svh, or with decision patterns driven by the bench. +case= selects one case:
//   hold_exact     from rst_n: en at edge 3, preset codes at edge 4, first loop update at edge
//                  4 + settle + hold, so the preset stands exactly settle + hold cycles
//   search_sweep   band search over targets across and beyond the range: the nearest band,
//                  lock, and the code clear of the ends; cal_fail only beyond reach
//   cal_fail_fast  target faster than band 0 reaches: cal_fail, no lock ever
//   cal_fail_slow  target slower than band 7 reaches: cal_fail, no lock ever
//   cal_fail_acq   search skipped, target outside the preset band: the integral runs to an end,
//                  the band search runs again and locks in the band that holds the target, no
//                  cal_fail
//   resrch_fail    decisions that steer the search to band 4 (trial bands 4 and above slow, the
//                  others fast: res 3, the choosing trial fast) and then always speed up: the
//                  integral near 0 for 256 edges twice, a re-search between: FAIL at the second,
//                  no lock; CTRL.en = 0 leaves FAIL (cal_fail clears), en = 1 starts again
//   fail_exit      cal_fail_fast's FAIL left by en = 0 (OFF, cal_fail 0), the search again on en = 1
//   restart_n      locked, a write of N = 18: OFF for one edge (lock falls, en held), the
//                  sequence from its start, nsel 0001 one edge after the write; a write of the
//                  same N, or of a refused value (0x8012), restarts nothing
//   skip_once      skip_search written to 0 during SETTLE: the preset (band 6, fine 300) is still
//                  loaded, no search (skip_search is read once, leaving OFF)
//   lock_bias_claim  the register reset values (the search skipped so that the bench drives sgn
//                  straight into the logic): decisions 70, 75, 80, 85 % one-sided (half the seeds
//                  up, half down), 20 fixed seeds each, 4096 edges: no claim at 75 % or more
//   lock_bias_hold   the reset values: lock claimed on random decisions, held on them for 2048 to
//                  4095 edges (a whole drift window at least: no loss), then 60, 70, 85 % one-sided
//                  (20 seeds each): the held lock drops within 4096 edges
//   lock_9of10     sgn = 1 in 9 of 10 cycles: no lock (integral held, ki = 0; and ki = 192)
//   lock_random    seeded random sgn: no lock in 60000 cycles (ki1 192: the integral walks)
//   lock_alt       alternating sgn, steady integral: lock at the loop's 256th edge exactly; the
//                  loop filter's tracking gear (gear) from the loop's 81st edge (gear_flips 16: 17
//                  edges in gear 0, 16 in each of gears 1 .. 4)
//   lock_steady    two windows each good alone, but the integral moved 7.5 LSB from one to the other:
//                  no lock until two windows agree
//   (the lock detector reads the decision and the integral code one edge old: each loss below
//   is claimed at the edge after the decision that makes it)
//   lol_run        locked, then a run longer than run_lol: loss at the next edge, re-acquisition in
//                  gear 0 (gear falls; the schedule again: tracking from the re-acquisition's 81st
//                  edge), lock again two windows later (lol falls)
//   lol_balance    locked, then ups 3 of 4 (runs of 3): loss at the window's end
//   lol_end        locked near the bottom, then a drift: loss when the integral code reaches 0,
//                  then the re-search's own end check (band 0 not fast) flags cal_fail
//   lol_model      the loop stand-in locked, then a 2 ns reference phase step: loss and lock again
//   boost_run      locked (run_boost 40, run_lol 100, lol_balance 200), then a run of 60: at the run's
//                  42nd decision (the edge after its 41st; and only there) the loop filter re-enters gear 2 (boost_gear) with
//                  its counts cleared (step kp0 >> 2 = 12 at that edge); lock holds, no lol, the
//                  sequencer stays LOCKED; alternating again, the schedule returns to tracking
//   boost_short    locked, runs of exactly run_boost (40): no boost, the tracking gear throughout
//   boost_locked   run_boost 0 (every edge's run exceeds it): no boost before lock (the schedule of
//                  lock_alt: tracking from the loop's 81st edge), a boost at every edge once locked
//   wdog_exact     the watchdog edge by edge (fb of ctrl_dut.svh stopped by fb_stop in SETTLE):
//                  en falls at the (4 + quiet)th edge after the last fb rising edge (the first
//                  edge after it counted 1: two synchroniser stages, the change seen at the third,
//                  quiet edges with none, then the sequencer's edge), for wd_quiet 8, 5 and 2 (acts as 4); en stays 0 for
//                  exactly wd_off edges (8; 20; 3 acts as 8) in OFF, then SETTLE again;
//                  WDOG_CNT counts the stops and the restarts; the fourth stop with wd_tries 3 is
//                  FAIL with STATUS.wd_fail 1, reach_fail 0, cal_fail 1, en 0; en written 0 clears
//                  wd_fail, cal_fail and the restarts, not the count; a write to WDOG_CNT clears
//                  the count
//   wdog_start     the start allowance edge by edge (fb forced low, en written 0 then 1; edge 0 the
//                  one at which en rises): a first fb rise sampled at edge 16 (2 x wd_quiet) keeps
//                  the DCO running (no stop in 40 edges); one sampled at edge 17 is a stop, en 0
//                  at edge 19; an fb rise sampled at edge 0 (the bias still off) does not count:
//                  en 0 at edge 19 too
`timescale 1ps/1ps
module ctrl_tb;
  `include "check.svh"
  `include "ctrl_dut.svh"
  `include "loop_model.svh"

  // settings loaded at the release of the reset (as benches/oscsampclk_cosim.sv does); the
  // defaults are the settings these cases were written for (the register reset values of
  // rtl/regs.sv before the noise budget's tracking gains and lock limits: kp1 4, ki0 512, ki1 192,
  // gear_flips 16, run_lol 32, lol_balance 48); run_max, balance and wander are not loaded and
  // take the reset values; run_boost and boost_gear default to their reset values (80, 2)
  int c_skip = 0, c_band = 2, c_fine = 512, c_settle = 64, c_hold = 2, c_kp0 = 48, c_kp1 = 4;
  int c_ki0 = 512, c_ki1 = 192, c_gear0 = 500, c_flips = 16, c_noise = 0, c_lock_edge = 16;
  int c_run_lol = 32, c_lol_balance = 48, c_win = 128, c_dsm = 1, c_run_boost = 80, c_boost_gear = 2;
  // c_reset = 1: every register at its reset value but skip_search = 1 (the bench drives sgn)
  bit c_reset = 1'b0;
  bit loaded = 1'b0;
  always @(negedge dut.rst_ni) loaded = 1'b0;
  always @(posedge clk) if (dut.rst_ni === 1'b1 && !loaded && c_reset) begin
    loaded = 1'b1;
    dut.u_regs.skip_search_q = 1'b1;
  end
  always @(posedge clk) if (dut.rst_ni === 1'b1 && !loaded && !c_reset) begin
    loaded = 1'b1;
    dut.u_regs.skip_search_q = 1'(c_skip);
    dut.u_regs.band_preset_q = 3'(c_band);
    dut.u_regs.fine_preset_q = 10'(c_fine);
    dut.u_regs.settle_q      = 10'(c_settle);
    dut.u_regs.hold_q        = 8'(c_hold);
    dut.u_regs.kp0_q         = 6'(c_kp0);
    dut.u_regs.kp1_q         = 6'(c_kp1);
    dut.u_regs.ki0_q         = 10'(c_ki0);
    dut.u_regs.ki1_q         = 10'(c_ki1);
    dut.u_regs.gear0_q       = 10'(c_gear0);
    dut.u_regs.gear_flips_q  = 8'(c_flips);
    dut.u_regs.noise_en_q    = 1'(c_noise);
    dut.u_regs.lock_edge_q   = 10'(c_lock_edge);
    dut.u_regs.run_lol_q     = 8'(c_run_lol);
    dut.u_regs.lol_balance_q = 8'(c_lol_balance);
    dut.u_regs.lock_win_q    = 8'(c_win);
    dut.u_regs.dsm_en_q      = 1'(c_dsm);
    dut.u_regs.run_boost_q   = 8'(c_run_boost);
    dut.u_regs.boost_gear_q  = 3'(c_boost_gear);
  end

  // decision patterns when the loop stand-in is off (m_enable = 0); k counts the pattern's bits
  typedef enum int { P_CONST1, P_CONST0, P_ALT, P_NINE, P_RANDOM, P_3OF4, P_2OF3, P_SHIFT, P_BIAS,
                     P_BAND3 } pattern_e;
  pattern_e pattern = P_CONST1;
  int edge_n = 0;
  int k = 0;
  int unsigned rseed = 32'd12345;
  int unsigned bseed = 32'd1;
  int b_share = 500;
  bit b_up = 1'b1;
  always @(posedge clk) if (!m_enable) begin
    case (pattern)
      P_CONST1: sgn <= 1'b1;
      P_CONST0: sgn <= 1'b0;
      P_ALT:    sgn <= k[0];
      P_NINE:   sgn <= (k % 10 != 9);
      P_RANDOM: sgn <= 1'($urandom(rseed));
      P_3OF4:   sgn <= (k % 4 != 3);
      P_2OF3:   sgn <= (k % 3 != 2);
      // alternating, but 0 (slow down: the integral + 0.75 LSB each) at edges 129..138, the last
      // five of the loop's first window (edges 6..133) and the first five of its second
      P_SHIFT:  sgn <= (edge_n + 1 >= 129 && edge_n + 1 <= 138) ? 1'b0 : (edge_n + 1) % 2 == 1;
      // decisions one-sided with b_share per mille for b_up (the rest the other way); 500: random
      P_BIAS:   sgn <= (((bseed >> 16) % 1000) < b_share) ? b_up : !b_up;
      // the band search's trials: slow at band 4 and above, fast below (it ends at band 4); the
      // loop closed: always speed up (the integral runs to 0)
      P_BAND3:  sgn <= (dut.u_seq.state_q >= 3'd4) ? 1'b1 : (band >= 3'd4);
      default:  sgn <= 1'b0;
    endcase
    if (pattern == P_RANDOM) rseed = rseed * 32'd1103515245 + 32'd12345;
    if (pattern == P_BIAS) bseed = bseed * 32'd1103515245 + 32'd12345;
    k++;
  end

  // falling edges since rst_n rose; the outputs are read 1 ps after each
  bit hist[$];                          // the decision read at each edge
  bit boost_at;                         // the sequencer's boost at the last edge
  int boosts = 0;                       // boosts since the last restart
  task automatic tick();
    @(negedge clk);
    boost_at = dut.u_seq.boost_o;       // before the edge's updates
    if (boost_at) boosts++;
    #1;
    edge_n++;
    hist.push_back(sgn);
  endtask

  // length of the run of equal decisions that ends at the last edge
  function automatic int last_run();
    int n;
    n = 1;
    while (n < hist.size() && hist[hist.size() - 1 - n] == hist[hist.size() - 1]) n++;
    return n;
  endfunction

  // a register write through the port, taken at the next falling edge (one tick)
  task automatic reg_write(input int a, input int d);
    @(posedge clk);
    we = 1'b1; addr = 5'(a); wdata = 16'(d);
    tick();
    we = 1'b0;
  endtask

  task automatic restart();
    @(posedge clk);
    rst_n = 1'b0;
    #500;
    rst_n = 1'b1;
    edge_n = 0;
    boosts = 0;
    hist.delete();
    k = 0;
    m_e_ps = 0.0;
  endtask

  localparam int S_PRESET = 4, S_ACQ = 5, S_LOCKED = 6, S_FAIL = 7;
  localparam real LSB_PER_BAND = M_BAND / M_FINE;   // 674.3 fine LSB a band

  // run until the loop closes; returns the edge of the first loop update
  task automatic to_loop(output int first_run_edge);
    first_run_edge = -1;
    for (int i = 0; i < 20000 && first_run_edge < 0; i++) begin
      tick();
      if (dut.u_seq.state_q == 3'(S_ACQ)) first_run_edge = edge_n + 1;
    end
  endtask

  // run n edges; counts edges with lock high, notes the first lock edge after start
  int lock_edges, first_lock;
  task automatic run_edges(input int n);
    lock_edges = 0; first_lock = -1;
    for (int i = 0; i < n; i++) begin
      tick();
      if (lock) begin
        lock_edges++;
        if (first_lock < 0) first_lock = edge_n;
      end
    end
  endtask

  // lock through the alternating pattern from the loop's closing; returns the lock edge and notes
  // the first edge after which the loop filter is in its tracking gear (gear_rise; -1: none)
  int gear_rise;
  // up to max_edges edges, until lock rises: returns the lock edge (-1: none) and notes gear_rise
  task automatic tick_to_lock(input int max_edges, output int lock_edge);
    lock_edge = -1; gear_rise = -1;
    for (int i = 0; i < max_edges && lock_edge < 0; i++) begin
      tick();
      if (dut.gear === 1'b1 && gear_rise < 0) gear_rise = edge_n;
      if (lock) lock_edge = edge_n;
    end
  endtask

  task automatic lock_alternating(output int lock_edge, output int run_edge);
    m_enable = 1'b0;
    pattern = P_ALT;
    c_skip = 1; c_settle = 0;
    restart();
    to_loop(run_edge);
    tick_to_lock(2000, lock_edge);
  endtask

  int  settles[4] = '{0, 0, 3, 0};
  int  holds[4]   = '{1, 2, 5, 0};
  real targets[$] = '{-0.9, -0.6, -0.2, 0.1, 0.5, 1.0, 1.45, 1.55, 2.0, 2.62, 3.3, 3.8, 4.5, 5.0, 5.49, 6.2, 6.9, 7.0, 7.5, 7.65, 7.85};
  string name;
  int run_edge, lock_edge, loss_edge, e0, n_p, n_first, first_change, b_near, boost_edge, n_lock, n_loss;
  real code, c0, c7;
  bit ok;

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "ctrl_tb: +case= is missing");
    if (name == "hold_exact") begin
      m_enable = 1'b0; pattern = P_CONST1;
      for (int t = 0; t < 4; t++) begin
        c_skip = 1; c_settle = settles[t]; c_hold = holds[t]; c_band = 5; c_fine = 300;
        c_kp0 = 7; c_ki0 = 0; c_ki1 = 0;
        restart();
        e0 = -1; first_change = -1; n_p = 0; ok = 1'b1;
        for (int i = 0; i < 40; i++) begin
          tick();
          if (edge_n == 2 && en !== 1'b0) ok = 1'b0;
          if (edge_n == 3 && en !== 1'b1) ok = 1'b0;
          if (fine == 10'd300 && band == 3'd5) begin
            n_p++;
            if (e0 < 0) e0 = edge_n;
          end else if (e0 >= 0 && first_change < 0) begin
            first_change = edge_n;
            n_first = fine;
          end
        end
        check(ok, "en is 0 through the release (edge 2) and 1 from edge 3");
        check(e0 == 4, $sformatf("settle %0d hold %0d: preset codes loaded at edge %0d (4)", settles[t], holds[t], e0));
        check(first_change == 4 + settles[t] + ((holds[t] == 0) ? 1 : holds[t]) && n_first == 293,
              $sformatf("settle %0d hold %0d: first loop update at edge %0d, fine %0d = 300 - kp0", settles[t],
                        holds[t], first_change, n_first));
        check(n_p == settles[t] + ((holds[t] == 0) ? 1 : holds[t]),
              $sformatf("settle %0d hold %0d: the preset stood %0d cycles", settles[t], holds[t], n_p));
      end
    end else if (name == "search_sweep") begin
      m_enable = 1'b1; c_skip = 0;
      foreach (targets[t]) begin
        // target as a band number at fine 512: its code in band b is 512 + (target - b) * 674.3
        m_target(targets[t], 512.0);
        restart();
        run_edges(12000);
        b_near = (targets[t] < 0.0) ? 0 : (targets[t] > 7.0) ? 7 : $rtoi(targets[t] + 0.5);
        if (targets[t] - $floor(targets[t]) > 0.49 && targets[t] - $floor(targets[t]) < 0.51) b_near = -1;
        code = 512.0 + (targets[t] - band) * LSB_PER_BAND;
        c0 = 512.0 + targets[t] * LSB_PER_BAND;             // its code in band 0
        c7 = 512.0 + (targets[t] - 7.0) * LSB_PER_BAND;     // and in band 7
        if (c0 < 32.0 - 60.0 || c7 > 991.0 + 60.0) begin
          // beyond the end checks by more than their 1 % uncertainty: cal_fail, never a lock
          check(cal_fail === 1'b1 && lock_edges == 0,
                $sformatf("target %.2f (band 0 code %.0f, band 7 code %.0f): cal_fail, no lock", targets[t], c0, c7));
        end else if (c0 > 32.0 + 60.0 && c7 < 991.0 - 60.0) begin
          check(!cal_fail && lock && dut.u_seq.state_q == 3'(S_LOCKED),
                $sformatf("target %.2f: locked in band %0d at code %.0f (integral %0d), no cal_fail",
                          targets[t], band, code, dut.integ));
          if (band != 3'd0 && band != 3'd7)
            check(code > 100.0 && code < 923.0, $sformatf("target %.2f: code %.0f in band %0d within 337 + 75 of mid-code",
                                                          targets[t], code, band));
          else
            check(code > 16.0 && code < 1007.0, $sformatf("target %.2f: code %.0f in end band %0d clear of the ends",
                                                          targets[t], code, band));
          if (b_near >= 0) check(band == 3'(b_near), $sformatf("target %.2f: the nearest band %0d (%0d)",
                                                              targets[t], b_near, band));
        end
      end
    end else if (name == "cal_fail_fast" || name == "cal_fail_slow") begin
      // band 0 reaches 512 - 512 = 0 .. band 7 reaches 7 + 511/674: beyond by 100 LSB
      m_enable = 1'b1; c_skip = 0;
      m_target((name == "cal_fail_fast") ? -(512.0 + 100.0) / LSB_PER_BAND : 7.0 + (511.0 + 100.0) / LSB_PER_BAND, 512.0);
      restart();
      ok = 1'b1; e0 = -1;
      for (int i = 0; i < 2000; i++) begin
        tick();
        if (dut.u_seq.state_q == 3'(S_PRESET) || dut.u_seq.state_q == 3'(S_ACQ)) ok = 1'b0;
        if (cal_fail && e0 < 0) e0 = edge_n;
      end
      check(ok && e0 > 0 && e0 < 3 + 64 + 6 * 128, $sformatf("%s: the search itself flags cal_fail (edge %0d), the loop never closes",
                                                        name, e0));
      run_edges(18000);
      check(cal_fail === 1'b1 && dut.u_seq.state_q == 3'(S_FAIL), $sformatf("%s: cal_fail, state FAIL", name));
      check(lock_edges == 0, $sformatf("%s: lock never claimed (%0d edges)", name, lock_edges));
      check(band == ((name == "cal_fail_fast") ? 3'd0 : 3'd7), $sformatf("%s: the search ended at band %0d", name, band));
    end else if (name == "cal_fail_acq") begin
      m_enable = 1'b1; c_skip = 1; c_band = 2; c_fine = 512;
      m_target(2.0 - 1.0, 512.0 - 300.0);        // band 2 code -462: out of band 2's reach
      restart();
      e0 = -1; ok = 1'b1;
      for (int i = 0; i < 20000; i++) begin
        tick();
        if (e0 < 0 && dut.u_seq.state_q == 3'(2) && edge_n > 10) e0 = edge_n;   // WAIT: the re-search
        if (e0 < 0 && lock) ok = 1'b0;
        if (cal_fail) ok = 1'b0;
      end
      check(e0 > 0 && ok, $sformatf("the integral ran to an end: the band search again at edge %0d, no lock before, no cal_fail",
                                    e0));
      code = 512.0 + (1.0 - 300.0 / LSB_PER_BAND - band) * LSB_PER_BAND;
      check(lock && dut.u_seq.state_q == 3'(S_LOCKED) && code > 16.0 && code < 1007.0 && band != 3'd2,
            $sformatf("locked in band %0d, which holds the target at code %.0f clear of the ends (integral %0d)",
                      band, code, dut.integ));
    end else if (name == "lock_9of10") begin
      m_enable = 1'b0; pattern = P_NINE; c_skip = 1; c_settle = 0; c_ki0 = 0; c_ki1 = 0;
      restart();
      run_edges(20000);
      check(lock_edges == 0 && dut.u_seq.state_q == 3'(S_ACQ),
            "sgn = 1 in 9 of 10, integral held (ki 0): no lock in 20000 cycles, still acquiring");
      c_ki0 = 192; c_ki1 = 192;
      restart();
      run_edges(20000);
      check(lock_edges == 0, "sgn = 1 in 9 of 10, ki 192: no lock in 20000 cycles");
    end else if (name == "lock_random") begin
      m_enable = 1'b0; pattern = P_RANDOM; c_skip = 1; c_settle = 0;
      restart();
      run_edges(60000);
      check(lock_edges == 0, "seeded random sgn: no lock in 60000 cycles");
      check(dut.u_seq.state_q == 3'(S_ACQ), $sformatf("still acquiring (the integral walked to %0d, not to an end)",
                                                     dut.integ));
    end else if (name == "lock_alt") begin
      lock_alternating(lock_edge, run_edge);
      check(lock_edge == run_edge + 255, $sformatf("lock at the loop's 256th edge: edge %0d, loop from %0d",
                                                  lock_edge, run_edge));
      // gear_flips 16: gear 0 takes the loop's edges 1 .. 17 (its first decision reverses
      // nothing), gears 1 .. 4 16 edges each: the tracking gear from the loop's 81st edge
      check(gear_rise == run_edge + 80, $sformatf("gear (tracking) rises at the loop's 81st edge = 17 + 4 * 16: edge %0d, loop from %0d",
                                                 gear_rise, run_edge));
      check(!lol && !cal_fail, "no lol, no cal_fail");
      tick();
      check(dut.u_seq.state_q == 3'(S_LOCKED), "state LOCKED");
    end else if (name == "lock_steady") begin
      m_enable = 1'b0; pattern = P_SHIFT; c_skip = 1; c_settle = 0; c_hold = 2;
      restart();
      to_loop(run_edge);
      run_edges(500);
      check(run_edge == 6, $sformatf("the loop's first edge is 6 (%0d)", run_edge));
      check(first_lock == run_edge + 383, $sformatf("lock at the end of the third window, edge %0d (%0d), not the second's",
                                                   first_lock, run_edge + 383));
    end else if (name == "lol_run") begin
      c_dsm = 0;                          // fine = integral -+ kp exactly
      lock_alternating(lock_edge, run_edge);
      check(lock_edge > 0, "locked on the alternating pattern");
      for (int i = 0; i < 3; i++) tick();
      pattern = P_CONST1;
      loss_edge = -1;
      for (int i = 0; i < 100 && loss_edge < 0; i++) begin
        tick();
        if (!lock) loss_edge = edge_n;
        if (lock && last_run() > 34) ok = 1'b0;
      end
      // the lock detector reads sgn_q: the run's 33rd decision reaches it at the edge after
      check(loss_edge > 0 && last_run() == 34 && hist[hist.size() - 1] == 1'b1,
            $sformatf("loss at the edge after the run's 33rd decision (run_lol 32): run of %0d at edge %0d", last_run(), loss_edge));
      check(lol === 1'b1, "lol set at the loss");
      pattern = P_ALT; k = 0;              // alternating again, from a 0: the run ends at the loss
      tick();
      check(dut.u_seq.state_q == 3'(S_ACQ), "the sequencer is back in acquisition");
      check(dut.u_dlf.cnt_q == 10'd1 && fine == 10'(int'(dut.u_dlf.acc_q >> 8) + 48),
            $sformatf("the re-acquisition edge is gear 0 (step kp0 48: fine %0d, integral %0d)", fine,
                      dut.u_dlf.acc_q >> 8));
      check(dut.gear === 1'b0 && dut.u_dlf.flips_q == 8'd0,
            "gear (tracking) falls at the re-acquisition edge; its decision, a change, is no reversal");
      e0 = edge_n;                         // the re-acquisition edge: gear 0's first
      tick_to_lock(1000, lock_edge);
      check(gear_rise == e0 + 80, $sformatf("the schedule again from the re-acquisition edge: tracking from its 81st edge (edge %0d, from %0d)",
                                           gear_rise, e0));
      check(lock_edge == loss_edge + 256, $sformatf("lock again two windows after the loss: edge %0d (loss %0d)",
                                                   lock_edge, loss_edge));
      check(lol === 1'b0, "lol falls at the new lock");
    end else if (name == "lol_balance") begin
      c_ki0 = 0; c_ki1 = 0;
      lock_alternating(lock_edge, run_edge);
      check(lock_edge > 0, "locked on the alternating pattern (integral held)");
      // the pattern changes for the window that starts at lock_edge + 1
      pattern = P_3OF4; k = 0;
      loss_edge = -1;
      for (int i = 0; i < 400 && loss_edge < 0; i++) begin
        tick();
        if (!lock) loss_edge = edge_n;
      end
      check(loss_edge == lock_edge + 128, $sformatf("loss at the end of the unbalanced window: edge %0d (lock %0d)",
                                                   loss_edge, lock_edge));
      check(lol === 1'b1, "lol set");
    end else if (name == "lol_end") begin
      c_fine = 20;
      lock_alternating(lock_edge, run_edge);
      check(lock_edge > 0, $sformatf("locked at integral %0d, 16 or more from 0", dut.integ));
      pattern = P_2OF3; k = 0;
      loss_edge = -1;
      for (int i = 0; i < 400 && loss_edge < 0; i++) begin
        n_p = dut.integ_q;                 // what the lock detector reads at the next edge
        tick();
        if (!lock) loss_edge = edge_n;
      end
      check(loss_edge > lock_edge && loss_edge < lock_edge + 128 && n_p == 0,
            $sformatf("loss inside the window, when the integral code reached 0 (one edge old): edge %0d (lock %0d)",
                      loss_edge, lock_edge));
      check(lol === 1'b1, "lol set");
      run_edges(3000);
      check(cal_fail === 1'b1 && lock_edges == 0 && dut.u_seq.state_q == 3'(S_FAIL),
            "then the band search again (the integral near an end), whose end check flags cal_fail, no lock");
    end else if (name == "lol_model") begin
      m_enable = 1'b1; c_skip = 1; c_band = 2; c_fine = 560;
      m_target(2.0, 540.3);
      restart();
      run_edges(6000);
      check(first_lock > 0 && lock, $sformatf("the loop stand-in locks from the preset (edge %0d)", first_lock));
      m_e_ps = m_e_ps + 2000.0;           // reference phase step of 2 ns
      loss_edge = -1; lock_edge = -1;
      for (int i = 0; i < 8000 && lock_edge < 0; i++) begin
        tick();
        if (!lock && loss_edge < 0) loss_edge = edge_n;
        if (lock && loss_edge > 0) lock_edge = edge_n;
      end
      check(loss_edge > 0 && lol === 1'b0 && lock_edge > loss_edge,
            $sformatf("2 ns phase step: loss at edge %0d, lock again at %0d", loss_edge, lock_edge));
      check(!cal_fail, "no cal_fail");
    end else if (name == "boost_run" || name == "boost_short") begin
      c_dsm = 0;                          // fine = integral -+ kp exactly
      c_run_boost = 40; c_run_lol = 100; c_lol_balance = 200;
      lock_alternating(lock_edge, run_edge);
      check(lock_edge > 0 && boosts == 0, $sformatf("locked on the alternating pattern, no boost before (%0d)", boosts));
      for (int i = 0; i < 3; i++) tick();
      check(dut.gear === 1'b1 && dut.u_dlf.gear_q == 3'd5, "in the tracking gear before the run");
      n_lock = 0; n_loss = 0; ok = 1'b1; boost_edge = -1;
      for (int r = 0; r < ((name == "boost_run") ? 1 : 3); r++) begin
        if (r % 2 == 0) pattern = P_CONST1; else pattern = P_CONST0;
        for (int i = 0; i < ((name == "boost_run") ? 60 : 40); i++) begin
          tick();
          if (!lock || lol || dut.u_seq.state_q != 3'(S_LOCKED)) n_loss++;
          if (boost_at) begin
            if (boost_edge < 0) boost_edge = i + 1;
            // the boost edge: gear 2's first (kp0 48 >> 2 = 12), counts cleared
            if (!(dut.u_dlf.gear_q == 3'd2 && dut.u_dlf.cnt_q == 10'd1 && dut.u_dlf.flips_q == 8'd0 &&
                  fine == 10'(int'(dut.u_dlf.acc_q >> 8) - 12) && dut.gear === 1'b0)) ok = 1'b0;
          end else if (boost_edge < 0 && !(dut.u_dlf.gear_q == 3'd5 &&
                                            fine == 10'(int'(dut.u_dlf.acc_q >> 8) + (hist[hist.size() - 1] ? -4 : 4))))
            ok = 1'b0;                    // before it: the tracking gear's kp1 4
        end
      end
      if (name == "boost_run") begin
        check(boosts == 1 && boost_edge == 42 && last_run() == 60,
              $sformatf("one boost, at the edge after the run's 41st decision (run_boost 40): %0d boosts, at decision %0d",
                        boosts, boost_edge));
        check(ok, "before it the tracking gear (kp1 4); the boost edge enters gear 2 with kp 12, cnt 1, flips 0, gear 0");
        check(n_loss == 0, $sformatf("lock held, no lol, the sequencer LOCKED through the run (%0d edges not)", n_loss));
        pattern = P_ALT; k = 0;
        gear_rise = -1; n_loss = 0;
        for (int i = 0; i < 400; i++) begin
          tick();
          if (dut.gear === 1'b1 && gear_rise < 0) gear_rise = i + 1;
          if (!lock || lol) n_loss++;
        end
        // 49: the loop filter's gears count the reversals of sgn_q, one edge late
        check(gear_rise == 49 && dut.u_dlf.gear_q == 3'd5 && boosts == 1,
              $sformatf("alternating again: gears 2, 3, 4 (16 reversals each) and tracking at edge %0d, no other boost", gear_rise));
        check(n_loss == 0, $sformatf("lock held and no lol after the boost (%0d edges not)", n_loss));
      end else begin
        check(boosts == 0 && ok && n_loss == 0,
              $sformatf("three runs of exactly run_boost 40: no boost (%0d), the tracking gear's kp1 throughout, lock held", boosts));
      end
    end else if (name == "boost_locked") begin
      c_run_boost = 0;
      lock_alternating(lock_edge, run_edge);
      check(lock_edge > 0 && boosts == 0, $sformatf("run_boost 0: no boost before lock (%0d)", boosts));
      check(gear_rise == run_edge + 80, $sformatf("the schedule of lock_alt: tracking from the loop's 81st edge (%0d, from %0d)",
                                                  gear_rise, run_edge));
      // the sequencer enters LOCKED at the edge after the lock flag rises (the flag is a register)
      tick();
      check(!boost_at && dut.u_seq.state_q == 3'(S_LOCKED) && dut.u_dlf.gear_q == 3'd5,
            "the edge after the lock flag: the sequencer enters LOCKED, no boost yet, tracking");
      n_p = boosts;
      run_edges(100);
      check(boosts - n_p == 100 && lock_edges == 100 && dut.u_dlf.gear_q == 3'd2 && dut.u_dlf.cnt_q == 10'd1,
            $sformatf("locked: a boost at each of 100 edges (%0d), gear 2 held (%0d), lock held (%0d)", boosts - n_p,
                      dut.u_dlf.gear_q, lock_edges));
    end else if (name == "resrch_fail") begin
      m_enable = 1'b0; pattern = P_BAND3; c_skip = 0;
      restart();
      e0 = -1; n_p = 0; ok = 1'b1;
      for (int i = 0; i < 6000 && !cal_fail; i++) begin
        tick();
        if (dut.u_seq.state_q == 3'(S_PRESET) && hist.size() > 1 && e0 != edge_n - 1) n_p++;
        if (dut.u_seq.state_q == 3'(S_PRESET)) e0 = edge_n;
        if (lock) ok = 1'b0;
      end
      check(cal_fail === 1'b1 && dut.u_seq.state_q == 3'(S_FAIL) && band == 3'd4 && n_p == 2 && ok,
            $sformatf("two searches to band 4 (%0d, band %0d), the integral near 0 after each: FAIL, no lock", n_p, band));
      reg_write(5'h00, 16'h002C);         // en 0 (rband 1, noise_en 1, dsm_en 1)
      tick();
      check(cal_fail === 1'b0 && en === 1'b0 && dut.u_seq.state_q == 3'd0, "en = 0 leaves FAIL: OFF, cal_fail 0, en 0");
      reg_write(5'h00, 16'h002D);         // en 1
      run_edges(100);
      check(en === 1'b1 && !cal_fail && dut.u_seq.state_q != 3'(S_FAIL), "en = 1: the sequence starts again");
    end else if (name == "fail_exit") begin
      m_enable = 1'b1; c_skip = 0;
      m_target(-(512.0 + 100.0) / LSB_PER_BAND, 512.0);
      restart();
      run_edges(2000);
      check(cal_fail === 1'b1 && dut.u_seq.state_q == 3'(S_FAIL), "beyond band 0: FAIL");
      reg_write(5'h00, 16'h0024);         // en 0, noise_en 0, dsm_en 1, rband 1
      tick();
      check(cal_fail === 1'b0 && dut.u_seq.state_q == 3'd0 && en === 1'b0, "en = 0: OFF, cal_fail 0");
      m_target(2.3, 512.0);               // the target back in reach
      reg_write(5'h00, 16'h0025);         // en 1
      run_edges(8000);
      check(!cal_fail && lock && band == 3'd2, $sformatf("en = 1: searched again and locked in band %0d", band));
    end else if (name == "restart_n") begin
      lock_alternating(lock_edge, run_edge);
      check(lock_edge > 0, "locked on the alternating pattern");
      run_edges(5);
      reg_write(5'h01, 16);               // the same N: nothing restarts
      reg_write(5'h01, 16'h8012);         // refused
      run_edges(3);
      check(lock && dut.u_seq.state_q == 3'(S_LOCKED) && nsel == 4'b0000,
            "a write of the same N and a refused 0x8012: still locked, nsel 0000");
      reg_write(5'h01, 18);
      check(dut.u_seq.state_q == 3'd0 && en === 1'b1 && nsel == 4'b0000,
            $sformatf("N = 18 written: OFF at that edge with en held, nsel still 0000 (state %0d, nsel %04b)",
                      dut.u_seq.state_q, nsel));
      tick();
      check(!lock && dut.u_seq.state_q == 3'd4 && en === 1'b1 && nsel == 4'b0001,
            $sformatf("lock falls, nsel 0001 (the edge after the write); the sequence starts again (search skipped, settle 0: PRESET; state %0d)",
                      dut.u_seq.state_q));
      check(lol === 1'b1, "lol rises as the restart drops the lock");
      run_edges(1000);
      check(lock && !cal_fail, "locked again, no cal_fail");
    end else if (name == "skip_once") begin
      m_enable = 1'b0; pattern = P_ALT; c_skip = 1; c_settle = 64; c_band = 6; c_fine = 300;
      restart();
      for (int i = 0; i < 10; i++) tick();
      check(dut.u_seq.state_q == 3'd1, "in SETTLE");
      reg_write(5'h00, 16'h0025);         // skip_search 0 (en 1, dsm_en 1, rband 1)
      e0 = -1;
      for (int i = 0; i < 200 && e0 < 0; i++) begin
        tick();
        if (dut.u_seq.state_q == 3'(S_PRESET)) e0 = edge_n;
        if (dut.u_seq.state_q == 3'd2) e0 = -2;
      end
      check(e0 > 0 && band == 3'd6 && fine == 10'd300,
            $sformatf("SETTLE then PRESET at band 6, fine 300 (band %0d, fine %0d), no search", band, fine));
    end else if (name == "lock_bias_claim") begin
      c_reset = 1'b1; m_enable = 1'b0; pattern = P_BIAS;
      for (int sh = 0; sh < 4; sh++) begin
        n_lock = 0;
        for (int sd = 0; sd < 20; sd++) begin
          b_share = (sh == 0) ? 700 : (sh == 1) ? 750 : (sh == 2) ? 800 : 850;
          b_up = sd[0];
          bseed = 32'(1000 * sh + sd + 1);
          restart();
          run_edges(4096);
          if (first_lock > 0) n_lock++;
        end
        $display("lock_bias_claim: %0d %% one-sided: lock claimed in %0d of 20 seeds (4096 edges each)",
                 b_share / 10, n_lock);
        if (b_share >= 750) check(n_lock == 0, $sformatf("%0d %% one-sided: no claim in 20 seeds (%0d)", b_share / 10, n_lock));
      end
    end else if (name == "lock_bias_hold") begin
      c_reset = 1'b1; m_enable = 1'b0; pattern = P_BIAS;
      for (int sh = 0; sh < 3; sh++) begin
        n_loss = 0; n_first = 0; e0 = 1 << 30; ok = 1'b1; n_lock = 0;
        for (int sd = 0; sd < 20; sd++) begin
          b_share = 500;
          bseed = 32'(5000 + 100 * sh + sd);
          restart();
          lock_edge = -1;
          for (int i = 0; i < 4000 && lock_edge < 0; i++) begin
            tick();
            if (lock) lock_edge = edge_n;
          end
          if (lock_edge < 0) begin
            ok = 1'b0;
            continue;
          end
          // held on random decisions for 2048 + (0 .. 2047) edges
          run_edges(2048 + (sd * 397) % 2048);
          if (lock_edges != 2048 + (sd * 397) % 2048) ok = 1'b0;
          n_lock++;
          b_share = (sh == 0) ? 600 : (sh == 1) ? 700 : 850;
          b_up = sd[0];
          loss_edge = -1;
          for (int i = 0; i < 8192 && loss_edge < 0; i++) begin
            tick();
            if (!lock) loss_edge = i + 1;
          end
          if (loss_edge < 0) n_loss++;
          else begin
            if (loss_edge > n_first) n_first = loss_edge;
            if (loss_edge < e0) e0 = loss_edge;
          end
        end
        check(ok && n_lock == 20, $sformatf("random decisions: lock claimed and held 2048 to 4095 edges in %0d of 20 seeds",
                                            n_lock));
        $display("lock_bias_hold: %0d %% one-sided: the held lock dropped after %0d to %0d edges (%0d of 20 held 8192)",
                 b_share / 10, e0, n_first, n_loss);
        check(n_loss == 0 && n_first <= 4096, $sformatf("%0d %% one-sided: the held lock drops within 4096 edges in 20 of 20 seeds (at most %0d)",
                                                       b_share / 10, n_first));
      end
    end else if (name == "wdog_exact") begin
      m_enable = 1'b0; pattern = P_CONST1;
      c_skip = 1; c_settle = 1023; c_hold = 2;
      restart();
      run_edges(10);
      for (int t = 0; t < 4; t++) begin
        int quiet, off, want_off, fb_edge, off_edge, n_off, st, v;
        quiet = (t == 0) ? 8 : (t == 1) ? 5 : (t == 2) ? 2 : 8;
        off = (t == 0) ? 8 : (t == 1) ? 20 : (t == 2) ? 3 : 8;
        want_off = (off < 8) ? 8 : off;
        reg_write(5'h1B, (quiet << 12) | (3 << 8) | off);
        run_edges(20);
        check(dut.u_seq.state_q == 3'd1 && en === 1'b1, $sformatf("stop %0d: SETTLE, en 1 before the stop", t + 1));
        // stop fb just after one of its rising edges; count the edges from that rising edge
        @(posedge fb);
        #1 fb_stop = 1'b1;
        fb_edge = edge_n;
        off_edge = -1;
        for (int i = 0; i < 40 && off_edge < 0; i++) begin
          tick();
          if (en === 1'b0) off_edge = edge_n - fb_edge;
        end
        if (t < 3) begin
          check(off_edge == 4 + ((quiet < 4) ? 4 : quiet),
                $sformatf("stop %0d, wd_quiet %0d: en falls at edge %0d after the last fb edge (%0d)",
                          t + 1, quiet, off_edge, 4 + ((quiet < 4) ? 4 : quiet)));
          fb_stop = 1'b0;   // fb toggles again once en is back (ctrl_dut.svh)
          n_off = 1;
          ok = 1'b1;
          while (en === 1'b0 && n_off < 100) begin
            if (dut.u_seq.state_q != 3'd0) ok = 1'b0;
            tick();
            if (en === 1'b0) n_off++;
          end
          check(ok && n_off == want_off, $sformatf("stop %0d, wd_off %0d: en 0 for %0d edges (%0d), in OFF",
                                                   t + 1, off, n_off, want_off));
          tick();
          check(dut.u_seq.state_q == 3'd1, "then SETTLE again (skip_search: the preset's start)");
          addr = 5'h1C; #1 v = int'(rdata);
          check(v == ((t + 1) << 8 | (t + 1)), $sformatf("WDOG_CNT: %0d stops, %0d restarts (reads %04x)", t + 1, t + 1, v));
        end else begin
          check(off_edge == 12, $sformatf("stop 4: en falls at edge %0d after the last fb edge (12)", off_edge));
          tick();
          addr = 5'h14; #1 st = int'(rdata);
          addr = 5'h1C; #1 v = int'(rdata);
          check(dut.u_seq.state_q == 3'd7 && st[12] == 1'b1 && st[14] == 1'b0 && st[2] == 1'b1 &&
                cal_fail === 1'b1 && en === 1'b0,
                $sformatf("stop 4 with wd_tries 3: FAIL, STATUS.wd_fail 1, reach_fail 0, cal_fail 1 (pin and STATUS), en 0 (STATUS %04x)", st));
          check(v == 16'h0304 && st[13] == 1'b1, $sformatf("WDOG_CNT: 4 stops, 3 restarts (reads %04x), STATUS.wd_seen 1", v));
          fb_stop = 1'b0;
          reg_write(5'h00, 16'h0024);   // en 0 (dsm, rband 1)
          tick();
          addr = 5'h14; #1 st = int'(rdata);
          addr = 5'h1C; #1 v = int'(rdata);
          check(dut.u_seq.state_q == 3'd0 && st[12] == 1'b0 && cal_fail === 1'b0 && v == 16'h0004,
                $sformatf("en written 0: OFF, wd_fail 0, cal_fail 0, restarts cleared, the count kept (WDOG_CNT %04x)", v));
          reg_write(5'h1C, 16'h0000);
          addr = 5'h1C; #1 v = int'(rdata);
          addr = 5'h14; #1 st = int'(rdata);
          check(v == 0 && st[13] == 1'b0, $sformatf("a write to WDOG_CNT clears it (%04x), wd_seen 0", v));
        end
      end
    end else if (name == "wdog_start") begin
      m_enable = 1'b0; pattern = P_CONST1;
      c_skip = 1; c_settle = 1023; c_hold = 2;
      restart();
      run_edges(10);
      for (int t = 0; t < 3; t++) begin
        int at, e0, off_edge, want;
        string what;
        at = (t == 0) ? 16 : (t == 1) ? 17 : 0;   // the edge (after en's rise) that samples the rise
        want = (t == 0) ? -1 : 19;
        force fb = 1'b0;
        reg_write(5'h00, 16'h0026);   // en 0 (skip_search, dsm, rband 1)
        run_edges(12);
        check(en === 1'b0 && dut.u_seq.state_q == 3'd0, $sformatf("start %0d: en 0, OFF", t + 1));
        reg_write(5'h00, 16'h0027);   // en 1
        e0 = -1;
        for (int i = 0; i < 4 && e0 < 0; i++) begin
          if (t == 2 && i == 0) #(2000) force fb = 1'b1;   // before the edge that raises en
          tick();
          if (en === 1'b1) e0 = edge_n;
        end
        check(e0 > 0, $sformatf("start %0d: en rises", t + 1));
        if (t < 2) begin
          while (edge_n < e0 + at - 1) tick();
          #(2000) force fb = 1'b1;    // mid-cycle: sampled at edge e0 + at
          #(500) release fb;          // then ctrl_dut.svh's fb toggles on (a running DCO)
        end
        off_edge = -1;
        for (int i = 0; i < 40 && off_edge < 0; i++) begin
          tick();
          if (en === 1'b0) off_edge = edge_n - e0;
        end
        if (t == 2) release fb;
        if (t == 0) what = $sformatf("first fb rise sampled at edge %0d after en's rise: no stop (en 0 at edge %0d, -1: none)", at, off_edge);
        else if (t == 1) what = $sformatf("first fb rise sampled at edge %0d: a stop, en 0 at edge %0d (%0d)", at, off_edge, want);
        else what = $sformatf("an fb rise sampled at edge 0 (bias off) and none after: en 0 at edge %0d (%0d)", off_edge, want);
        check(off_edge == want, what);
        run_edges(20);
      end
    end else begin
      $fatal(1, "ctrl_tb: no case %s", name);
    end
    done();
  end
endmodule
