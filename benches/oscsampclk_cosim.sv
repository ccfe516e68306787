// oscsampclk_cosim: the logic as ngspice's d_cosim runs it in Icarus inside the transistor loop.
//
// d_cosim passes one input vector and one output vector, bit by bit in port order, so every port
// here is one bit: inputs clk rst_n sgn fb; outputs en lp rband0 rband1 band0 band1 band2
// fine0 .. fine9 prop lock lol cal_fail nsel0 nsel1 nsel2 nsel3 upd (upd, the code-update flag
// of the Csw bank's capture, last). The register port of oscsampclk_ctrl is tied off (no writes). Not synthesised: a bench wrapper around the
// synthesisable oscsampclk_ctrl.
//
// Settings: every register that acts with the band search skipped is loaded from a plusarg, by
// hierarchical assignment at the release of the logic's reset: at the rising clock edge after the
// falling edge that releases the synchronised reset, so before the next falling edge, the first at
// which the logic acts (no register of the logic acts on a rising edge, so nothing races it); and
// again after every later reset. Every plusarg must be given:
// there are no defaults here, so the settings stand in one place, the loop bench. A plusarg that
// is missing, is not a decimal integer, or lies outside its range stops the simulation ($fatal)
// before time advances. The band search is skipped (skip_search = 1) and the bias is enabled
// (en = 1); the search settings keep their reset values (rtl/regs.sv) and do not act. fb, the
// divider's output, feeds the watchdog's feedback-edge check (rtl/fb_watch.sv), whose settings
// (WDOG: wd_off 8, wd_tries 3, wd_quiet 8) keep their reset values: in a run whose ring runs it
// never acts.
//   plusarg      range            register field (rtl/regs.sv)
//   band         0..7             band_preset
//   fine         0..1023          fine_preset
//   rband        0..3             rband
//   lp           0..1             lp (bias mode until the noise search steps it; 1 = low power)
//   noise        0..1             noise_en (noise self-adjustment once locked)
//   noise_set    0..256           noise_set
//   noise_hys    0..255           noise_hys
//   noise_lag    0..7             noise_lag (0: the mean run length)
//   noise_confirm 0..7            noise_confirm (windows in a row beyond a threshold before a mode
//                                 step; 0 acts as 1)
//   dsm          0..1             dsm_en (delta-sigma of the integral fraction)
//   n            12..20, even     n (the divider's nsel)
//   settle       0..1023          settle (cycles of FLL settle, codes at the preset)
//   hold         1..255           hold (cycles the preset is held before the loop closes)
//   kp0, kp1     0..63            kp0, kp1 (fine LSB)
//   ki0, ki1     0..1023          ki0, ki1 (1/256 fine LSB)
//   gear0        0..1023          gear0 (cycles of gear 0 at most)
//   gear_flips   0..255           gear_flips (reversals that end gear 0)
//   run_max      0..255           run_max
//   run_lol      0..255           run_lol
//   balance      0..255           balance
//   lol_balance  0..255           lol_balance
//   wander       0..1023          wander
//   lock_edge    0..1023          lock_edge
//   lock_win     2..255           lock_win
//   run_boost    0..255           run_boost (locked, a longer run re-enters the boost gear; 255: never)
//   boost_gear   0..5             boost_gear (the loop filter's gear a boost re-enters; 5: tracking,
//                                 no boost)
// Timeline from rst_n's rising edge (falling edges of clk counted from 1): the reset releases at
// edge 2, the sequencer turns en on at edge 3 (OFF -> SETTLE), the preset codes load at edge 4
// (the first SETTLE edge, or the first PRESET edge when settle = 0), and the loop's first update
// comes at edge 4 + settle + hold. Until the logic's own outputs carry the preset (edge 4), this
// wrapper drives the preset codes itself, with en = 1 and the flags low, from time zero: the
// transistor loop starts its analog blocks at the preset's operating point (see the preset start
// below).
`timescale 1ps/1ps
module oscsampclk_cosim (
  input  logic clk, rst_n, sgn, fb,
  output logic en, lp, rband0, rband1, band0, band1, band2,
  output logic fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9,
  output logic prop, lock, lol, cal_fail, nsel0, nsel1, nsel2, nsel3, upd
);
  logic [2:0]  band;
  logic [9:0]  fine;
  logic [1:0]  rband;
  logic [3:0]  nsel;
  logic [15:0] reg_rdata;

  // A plusarg as a decimal integer in [lo, hi]; anything else stops the simulation.
  function automatic int arg(input string name, input int lo, input int hi);
    string text;
    int    value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "oscsampclk_cosim: plusarg +%s= is missing", name);
    if (text.len() == 0 || text.len() > 9)
      $fatal(1, "oscsampclk_cosim: plusarg +%s=%s is not a decimal integer", name, text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9")
        $fatal(1, "oscsampclk_cosim: plusarg +%s=%s is not a decimal integer", name, text);
    value = text.atoi();
    if (value < lo || value > hi)
      $fatal(1, "oscsampclk_cosim: plusarg +%s=%0d is outside %0d..%0d", name, value, lo, hi);
    return value;
  endfunction

  int a_band, a_fine, a_rband, a_lp, a_noise, a_noise_set, a_noise_hys, a_noise_lag, a_noise_confirm, a_dsm, a_n;
  int a_settle, a_hold, a_kp0, a_kp1, a_ki0, a_ki1, a_gear0, a_gear_flips, a_run_max, a_run_lol;
  int a_balance, a_lol_balance, a_wander, a_lock_edge, a_lock_win, a_run_boost, a_boost_gear;

  initial begin
    a_band        = arg("band", 0, 7);
    a_fine        = arg("fine", 0, 1023);
    a_rband       = arg("rband", 0, 3);
    a_lp          = arg("lp", 0, 1);
    a_noise       = arg("noise", 0, 1);
    a_noise_set   = arg("noise_set", 0, 256);
    a_noise_hys   = arg("noise_hys", 0, 255);
    a_noise_lag   = arg("noise_lag", 0, 7);
    a_noise_confirm = arg("noise_confirm", 0, 7);
    a_dsm         = arg("dsm", 0, 1);
    a_n           = arg("n", 12, 20);
    if (a_n % 2 != 0) $fatal(1, "oscsampclk_cosim: plusarg +n=%0d is not even", a_n);
    a_settle      = arg("settle", 0, 1023);
    a_hold        = arg("hold", 1, 255);
    a_kp0         = arg("kp0", 0, 63);
    a_kp1         = arg("kp1", 0, 63);
    a_ki0         = arg("ki0", 0, 1023);
    a_ki1         = arg("ki1", 0, 1023);
    a_gear0       = arg("gear0", 0, 1023);
    a_gear_flips  = arg("gear_flips", 0, 255);
    a_run_max     = arg("run_max", 0, 255);
    a_run_lol     = arg("run_lol", 0, 255);
    a_balance     = arg("balance", 0, 255);
    a_lol_balance = arg("lol_balance", 0, 255);
    a_wander      = arg("wander", 0, 1023);
    a_lock_edge   = arg("lock_edge", 0, 1023);
    a_lock_win    = arg("lock_win", 2, 255);
    a_run_boost   = arg("run_boost", 0, 255);
    a_boost_gear  = arg("boost_gear", 0, 5);
  end

  // at the release of the synchronised reset, before the first edge at which the logic acts
  logic loaded = 1'b0;
  always @(negedge dut.rst_ni) loaded = 1'b0;
  always @(posedge clk) if (dut.rst_ni === 1'b1 && !loaded) begin
    loaded                   = 1'b1;
    dut.u_regs.en_q          = 1'b1;
    dut.u_regs.skip_search_q = 1'b1;
    dut.u_regs.band_preset_q = 3'(a_band);
    dut.u_regs.fine_preset_q = 10'(a_fine);
    dut.u_regs.rband_q       = 2'(a_rband);
    dut.u_regs.lp_q          = 1'(a_lp);
    dut.u_regs.noise_en_q    = 1'(a_noise);
    dut.u_regs.noise_set_q   = 9'(a_noise_set);
    dut.u_regs.noise_hys_q   = 8'(a_noise_hys);
    dut.u_regs.noise_lag_q   = 3'(a_noise_lag);
    dut.u_regs.noise_confirm_q = 3'(a_noise_confirm);
    dut.u_regs.dsm_en_q      = 1'(a_dsm);
    dut.u_regs.n_q           = 5'(a_n);
    dut.u_regs.settle_q      = 10'(a_settle);
    dut.u_regs.hold_q        = 8'(a_hold);
    dut.u_regs.kp0_q         = 6'(a_kp0);
    dut.u_regs.kp1_q         = 6'(a_kp1);
    dut.u_regs.ki0_q         = 10'(a_ki0);
    dut.u_regs.ki1_q         = 10'(a_ki1);
    dut.u_regs.gear0_q       = 10'(a_gear0);
    dut.u_regs.gear_flips_q  = 8'(a_gear_flips);
    dut.u_regs.run_max_q     = 8'(a_run_max);
    dut.u_regs.run_lol_q     = 8'(a_run_lol);
    dut.u_regs.balance_q     = 8'(a_balance);
    dut.u_regs.lol_balance_q = 8'(a_lol_balance);
    dut.u_regs.wander_q      = 10'(a_wander);
    dut.u_regs.lock_edge_q   = 10'(a_lock_edge);
    dut.u_regs.lock_win_q    = 8'(a_lock_win);
    dut.u_regs.run_boost_q   = 8'(a_run_boost);
    dut.u_regs.boost_gear_q  = 3'(a_boost_gear);
  end

  logic [2:0] dut_band;
  logic [9:0] dut_fine;
  logic [1:0] dut_rband;
  logic [3:0] dut_nsel;
  logic       dut_prop, dut_upd, dut_lp, dut_en, dut_lock, dut_lol, dut_cal_fail;
  oscsampclk_ctrl dut (
    .clk, .rst_n, .sgn, .fb,
    .reg_we(1'b0), .reg_addr(5'd0), .reg_wdata(16'd0), .reg_rdata,
    .band(dut_band), .fine(dut_fine), .prop(dut_prop), .upd(dut_upd), .rband(dut_rband), .lp(dut_lp), .en(dut_en),
    .lock(dut_lock), .lol(dut_lol), .cal_fail(dut_cal_fail), .nsel(dut_nsel)
  );

  // The preset start. The transistor loop starts its analog blocks at the preset codes' operating
  // point at time zero, while the logic needs four falling clock edges to leave its reset and put
  // the preset codes out (en rises at the third). Until the logic's own outputs carry exactly the
  // preset (bias on, preset band and fine, prop 1, the plusargs' lp, rband and N), this wrapper
  // drives that preset itself and the flags low; from then on the logic's outputs pass through,
  // so the hand-over makes no edge on any code output. It is held again after a later reset.
  // upd is the logic's own throughout, held or not: unknown until the reset's first assertion, 0
  // from it, toggled at every falling edge from edge 3 on. The loads that it asks for while the
  // preset is held take the held preset, the code that the logic itself puts out from edge 4, so
  // no load changes the code at the hand-over.
  logic [3:0] nsel_preset;
  always_comb
    case (a_n / 2)
      6:       nsel_preset = 4'b1010;
      7:       nsel_preset = 4'b1011;
      9:       nsel_preset = 4'b0001;
      10:      nsel_preset = 4'b0010;
      default: nsel_preset = 4'b0000;   // 8: N = 16 (n is range-checked and even above)
    endcase
  logic forced = 1'b1;
  always @(negedge rst_n) forced = 1'b1;
  always @(negedge clk) #1 if (forced && dut_en === 1'b1 && dut_band === 3'(a_band) && dut_fine === 10'(a_fine)
                              && dut_prop === 1'b1 && dut_lp === 1'(a_lp) && dut_rband === 2'(a_rband)
                              && dut_nsel === nsel_preset) forced = 1'b0;
  assign band     = forced ? 3'(a_band)  : dut_band;
  assign fine     = forced ? 10'(a_fine) : dut_fine;
  assign rband    = forced ? 2'(a_rband) : dut_rband;
  assign nsel     = forced ? nsel_preset : dut_nsel;
  assign prop     = forced ? 1'b1        : dut_prop;
  assign lp       = forced ? 1'(a_lp)    : dut_lp;
  assign en       = forced ? 1'b1        : dut_en;
  assign lock     = forced ? 1'b0        : dut_lock;
  assign lol      = forced ? 1'b0        : dut_lol;
  assign cal_fail = forced ? 1'b0        : dut_cal_fail;
  assign upd      = dut_upd;

  assign {band2, band1, band0} = band;
  assign {fine9, fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0} = fine;
  assign {rband1, rband0} = rband;
  assign {nsel3, nsel2, nsel1, nsel0} = nsel;
endmodule
