// dco_rnm: real-number model of the SC-FLL-linearised DCO (cells/dco.sp: bias_r, freq_det,
// csw_bank, ring5), for the logic's bench.
//
// Period from the tuning table of the corner's parameter file (rnm_pkg; keys of the design's
// parameter format):
//   T_target = (t0_ps_lp<lp>_band<band> + fine_l * tfine_ps_lp<lp>_band<band> + prop_l * tprop_ps_lp<lp>)
//              * t0_scale + offset_ps
// with fine_l and prop_l the code that the Csw bank has loaded (below), not the pins fine and prop;
// band and lp are read from the pins.
// Capture (it stands for cells/csw_bank.sp's capture: upd through a synchroniser of two
// flip-flops on a fout/2 clock, fine and prop loaded whole in one discharge phase): while en = 0
// the bank's latches are transparent and the loaded code follows fine and prop at once. With
// en = 1, phi toggles at each rising edge of clk_o (phi = fout/2; it starts low when the ring
// starts), and at each rising edge of phi, in this order: if s2 != s3 the loaded code takes fine
// and prop (loads counts it); then s3 <= s2, s2 <= s1, s1 <= upd. The rising clk_o edge that is
// a rising phi edge captures first and then computes its cycle's target from the loaded code. So
// a code takes effect 2 to 3 phi periods after upd's toggle, never before: the first phi edge
// after the toggle is 0 to 1 phi period after it, the load two phi edges later (the bank's
// metastable fourth period is not modelled). While en = 0 the three stages follow upd (no phi
// edge: no load is pending when the ring starts; an assumption of this model). band, rband, lp,
// en and nsel are not captured.
// t0_scale (1 unless a bench changes it: the plusarg +dco_t0_scale= or a hierarchical write) and
// offset_ps (0 unless a bench writes it: a frequency step of the oscillator) are the bench's
// disturbances; neither is a parameter of the design.
// The FLL: the period follows a change of code as a first-order lag of the closed-loop
// bandwidth fll_bw_hz_lp<lp>, tau = 1 / (2 pi bw), updated once an output cycle with the lag's
// exact step over that cycle:  T <- T_target + (T - T_target) * exp(-T / tau).
// Start: while en = 0 the ring is stopped (output low); when en rises the period starts at
// START_RATIO times its target (the FLL's integrator starting from its reset level, where the
// ring runs slow; an assumption of this model, not a measured figure) and follows the lag.
// Phase noise (an estimate, from the budget's figure in the parameter file): a random walk of the
// edge times, jitter_ref_ps_lp<lp> * jitter_scale rms accumulated over one reference period
// (4 ns): each output cycle adds a normal draw of jitter_ref * sqrt(T / 4000 ps) rms to its own
// length (seed: plusarg +seed=N, required). jitter_scale is 1 unless a bench writes it.
// Latch: a rising edge of latch (a bench's input: the ring latched, as a latched ring stops)
// stops the ring at its next cycle (output low) until en falls; the next rise of en starts it as
// above. While latch is 1 nothing more happens; a latch that should hold across a restart is
// pulsed again by the bench.
// Checks: en unknown longer than START_GRACE_PS from time 0 (the logic not reset) or going
// unknown later stops the simulation; so does an unknown (x/z) lp, band, fine, prop, rband,
// latch or loaded code at an output cycle, an unknown upd at a phi edge with en = 1, an unknown
// latch at any time (a stopped ring reads no codes), and a period or target outside
// [PERIOD_MIN_PS, PERIOD_MAX_PS].
// Outputs: clk_o, the DCO clock (rising edge at the start of each cycle, high for half of it);
// period_ps (the noiseless lagged period) and target_ps and edges (rising edges since time 0),
// fine_l and prop_l (the loaded code) and loads (loads with en = 1 since time 0) are readable by
// a bench.
`timescale 1ps/1fs
module dco_rnm #(
  parameter real START_RATIO   = 1.5,
  parameter real PERIOD_MIN_PS = 100.0,   // 10 GHz: far outside any band of the design
  parameter real PERIOD_MAX_PS = 1000.0,  // 1 GHz
  parameter real START_GRACE_PS = 10000.0 // en may be unknown this long from time 0 (before reset)
) (
  input  logic       en,
  input  logic       lp,
  input  logic [2:0] band,
  input  logic [9:0] fine,
  input  logic       prop,
  input  logic       upd,     // code-update flag (oscsampclk_ctrl's upd): a toggle loads fine and prop
  input  logic [1:0] rband,   // the ring's range band: the FLL regulates the period, so the
                              // table does not depend on it; it is checked for x/z only
  input  logic       latch,   // a rising edge stops the ring until en falls (a latched ring)
  output logic       clk_o
);
  import rnm_pkg::*;

  real t0[2][8], tfine[2][8], tprop[2], tau_ps[2], jitter_ps[2], walk_ps[2];
  real t0_scale    = 1.0;
  real offset_ps   = 0.0;
  real jitter_scale = 1.0;
  real period_ps   = 0.0;
  real target_ps   = 0.0;
  longint edges    = 0;
  bit  running     = 1'b0;
  bit  latched     = 1'b0;
  longint latches  = 0;       // rising edges of latch that stopped the ring
  logic [9:0] fine_l;         // the loaded code (the bank's latches)
  logic       prop_l;
  logic       phi  = 1'b0;    // fout/2: toggled at each rising edge of clk_o while running
  logic       s1, s2, s3;     // the synchroniser's two flip-flops and the stage the load compares
  longint loads    = 0;       // loads at phi edges (en = 1)
  int  seed;

  // the period that the codes ask for; an unknown code or a period outside its range stops the
  // simulation (checks written inline: this runs once an output cycle)
  function real target();   // static: Icarus calls a static function faster
    real t;
    // (reduction xor: Icarus 13's $isunknown of a concatenation is 1 even for known bits)
    if ((^{en, lp, band, fine, prop, rband, latch, fine_l, prop_l}) === 1'bx)
      $fatal(1, "dco_rnm: unknown code at %0t: en=%b lp=%b band=%b fine=%b prop=%b rband=%b latch=%b loaded fine=%b prop=%b",
             $realtime, en, lp, band, fine, prop, rband, latch, fine_l, prop_l);
    t = (t0[lp][band] + fine_l * tfine[lp][band] + (prop_l ? tprop[lp] : 0.0)) * t0_scale + offset_ps;
    if (!(t >= PERIOD_MIN_PS && t <= PERIOD_MAX_PS)) void'(check("dco_rnm.target_ps", t, PERIOD_MIN_PS, PERIOD_MAX_PS));
    return t;
  endfunction

  // while en = 0 (or unknown before the logic's reset) the latches are transparent and the
  // synchroniser follows upd; the ring is stopped then, so no phi edge comes
  always @(en, fine, prop, upd) if (en !== 1'b1) begin
    fine_l = fine;
    prop_l = prop;
    s1 = upd;
    s2 = upd;
    s3 = upd;
  end

  // one rising edge of clk_o while running: phi toggles; at its rising edge the load, then the
  // synchroniser's shift
  task automatic phi_edge();
    phi = ~phi;
    if (phi) begin
      if ($isunknown(upd)) $fatal(1, "dco_rnm: unknown upd at a phi edge at %0t: upd=%b", $realtime, upd);
      if (s2 !== s3) begin
        fine_l = fine;
        prop_l = prop;
        loads++;
      end
      s3 = s2;
      s2 = s1;
      s1 = upd;
    end
  endtask

  always @(latch) if ($isunknown(latch))
    $fatal(1, "dco_rnm: unknown code at %0t: latch=%b", $realtime, latch);
  always @(posedge latch) if (latch === 1'b1 && en === 1'b1) begin
    latched = 1'b1;
    latches++;
  end
  always @(negedge en) latched = 1'b0;

  initial begin
    real scale_arg, t, t_rise;
    for (int l = 0; l < 2; l++) begin
      for (int b = 0; b < 8; b++) begin
        t0[l][b]    = real_in($sformatf("t0_ps_lp%0d_band%0d", l, b), 100.0, 1000.0);
        tfine[l][b] = real_in($sformatf("tfine_ps_lp%0d_band%0d", l, b), 0.001, 1.0);
      end
      tprop[l]     = real_in($sformatf("tprop_ps_lp%0d", l), 0.0, 1.0);
      tau_ps[l]    = 1.0e12 / (2.0 * 3.141592653589793 *
                               real_in($sformatf("fll_bw_hz_lp%0d", l), 1.0e6, 1.0e10));
      jitter_ps[l] = real_in($sformatf("jitter_ref_ps_lp%0d", l), 0.0, 10.0);
      walk_ps[l]   = jitter_ps[l] / $sqrt(TREF_PS);   // rms per sqrt(ps) of the random walk
    end
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "dco_rnm: plusarg +seed=N is missing");
    if ($value$plusargs("dco_t0_scale=%f", scale_arg)) t0_scale = check("dco_t0_scale", scale_arg, 0.5, 2.0);
    clk_o = 1'b0;
    // before the logic's first reset its outputs are unknown: en may stay so for START_GRACE_PS
    for (int i = 0; i < 100 && $isunknown(en); i++) #(START_GRACE_PS / 100.0);
    forever begin
      if (en !== 1'b1 || !running || latched) begin   // stopped: wait for en, then start slow
        clk_o = 1'b0;
        running = 1'b0;
        wait (!latched && en !== 1'b0);
        if (en !== 1'b1) $fatal(1, "dco_rnm: en unknown (%b) at %0t", en, $realtime);
        // the latches held what they were transparent to until en rose, the synchroniser upd
        fine_l = fine;
        prop_l = prop;
        s1 = upd;
        s2 = upd;
        s3 = upd;
        period_ps = check("dco_rnm.period_ps", START_RATIO * target(), PERIOD_MIN_PS, 2.0 * PERIOD_MAX_PS);
        running = 1'b1;
        phi = 1'b0;
      end
      // one output cycle: rising edge now, falling edge half a cycle later
      phi_edge();
      target_ps = target();
      period_ps = target_ps + (period_ps - target_ps) * $exp(-period_ps / tau_ps[lp]);
      t = period_ps + jitter_scale * walk_ps[lp] * $sqrt(period_ps)
          * $itor($dist_normal(seed, 0, 1000000)) * 1.0e-6;   // a normal draw, sigma 1
      if (!(t >= 0.5 * PERIOD_MIN_PS && t <= 2.0 * PERIOD_MAX_PS))
        void'(check("dco_rnm.cycle_ps", t, 0.5 * PERIOD_MIN_PS, 2.0 * PERIOD_MAX_PS));
      // edge times kept as absolute reals, so the simulator's 1 fs rounding does not accumulate
      t_rise = $realtime;
      clk_o = 1'b1;
      edges++;
      #(t_rise + 0.5 * t - $realtime) clk_o = 1'b0;
      #(t_rise + t - $realtime);
    end
  end
endmodule
