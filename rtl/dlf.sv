// dlf: gear-shifting digital loop filter of the bang-bang PLL, bit for bit.
//
// Every register here runs on the FALLING edge of the reference. Two decisions come in (1 = the
// feedback lags: speed the DCO up, less capacitance): up = up_i drives the integral, the
// delta-sigma and the gears; now = up_now_i drives only the last mux, the sign of the
// proportional step on fine and prop. oscsampclk_ctrl gives up_i the detector's decision
// registered at the edge before (sgn_q: one register stage, which also gives a metastable
// decision a cycle to resolve) and up_now_i the detector's decision sgn as it stands at this edge,
// so the proportional path acts at the edge of its decision and the integral path one edge later.
// Every result for both values of now is computed from registered state and up_i before the edge:
// the combinational path from up_now_i is one 2:1 mux in front of the fine and prop registers.
// With up_i = up_now_i (tests/cases/dlf_tb.sv) this is the filter of one decision an edge.
// Widths: FINE_W = 10, FRAC_W = 8, KP_W = 6, KI_W = 10, GEAR_W = 10, FLIP_W = 8.
// State: acc (unsigned, FINE_W + FRAC_W = 18 bits, held in [0, ACC_MAX], ACC_MAX =
// (2^FINE_W - 1) * 2^FRAC_W = 261888), ds (FRAC_W bits), fine (FINE_W), prop, gear (0 .. GEARS,
// GEARS = 5), cnt (GEAR_W, cycles in this gear, saturating), flips (FLIP_W, reversals in this
// gear, saturating), last (the previous decision), valid (last holds a decision of this loop run).
// Gears: 0 .. GEARS-1 acquire, each with half the gains of the one before (kp0 >> g, ki0 >> g, but
// never below the tracking gains kp1, ki1); gear GEARS tracks with kp1, ki1 and is kept.
//
// Per active edge with run_i = 1 (the loop closed), in this order:
//   g         = regear_i ? g_init : boost_i ? g_boost : gear
//                                                         g_init = GEARS if gear0_i == 0 or
//                                                         gear_flips_i == 0, else 0;
//                                                         g_boost = GEARS if g_init == GEARS or
//                                                         boost_gear_i >= GEARS, else boost_gear_i
//   c0, f0    = (regear_i | boost_i) ? 0, 0 : cnt, flips (regear: the loop is re-acquiring;
//                                                         boost: it re-enters gear g_boost)
//   v         = regear_i ? 0 : valid                      (boost keeps valid: its own decision
//                                                         counts as a reversal when it is one)
//   ki        = (g == GEARS) ? ki1_i : max(ki0_i >> g, ki1_i)
//   kp        = (g == GEARS) ? kp1_i : max(kp0_i >> g, kp1_i)
//   s         = acc + (up ? -ki : +ki)                    in FINE_W + FRAC_W + 2 = 20 bits signed:
//                                                         one bit above ACC_MAX's width for the carry
//                                                         of acc + ki, one sign bit for acc - ki,
//                                                         so neither end wraps
//   acc'      = clamp(s, 0, ACC_MAX)
//   {c, ds'}  = ds + acc'[FRAC_W-1:0]                     first-order delta-sigma of the fraction
//                                                         (FRAC_W + 1 bits); when dsm_en_i = 0:
//                                                         c = 0 and ds' = 0
//   integ     = min((acc' >> FRAC_W) + c, 2^FINE_W - 1)
//   fine'     = now ? max(integ - kp, 0) : min(integ + kp, 2^FINE_W - 1)     (the last mux)
//   prop'     = !now                                                        (the last mux)
//   r         = v & (up != last)                          one reversal of the decision
//   c1        = min(c0 + 1, 2^GEAR_W - 1),   f1 = min(f0 + r, 2^FLIP_W - 1)
//   shift     = (g != GEARS) & ((c1 >= gear0_i) | (f1 >= gear_flips_i))
//   gear'     = shift ? g + 1 : g,   cnt' = shift ? 0 : c1,   flips' = shift ? 0 : f1
//   last'     = up,  valid' = 1
// Boost (boost_i = 1 with run_i = 1 and regear_i = 0; regear_i has priority): the edge at which
// boost_i is 1 is the first edge of gear g_boost. That edge's own update already uses g_boost's
// gains (kp0_i >> g_boost, ki0_i >> g_boost, floored at kp1_i, ki1_i), cnt and flips restart from
// 0 at it (so cnt' = 1, flips' = r, unless that edge already shifts), acc, ds, fine, prop and last
// go on as at any edge (the integral is kept), and gear' = g_boost (or g_boost + 1 when that edge
// shifts, i.e. gear0_i = 1 or gear_flips_i <= r). From there the halving schedule runs as usual
// to the tracking gear. boost_gear_i = GEARS (or more) makes boost an edge of the tracking gear
// that changes nothing but the counts. The sequencer drives boost_i while locked, at the edge at
// which a run of equal decisions first exceeds run_boost (rtl/startup_seq.sv): a locked loop with
// the prop unit alone as its tracking step turns a 100 ps reference step back in one run of 120 to
// 150 decisions (docs/failures/lock-detect-phase-step-lol.md); the boost gear ends that run.
// So each acquisition gear lasts exactly gear0_i active edges (gear0_i = 0: none), or ends after
// the edge that makes the gear_flips_i-th reversal counted in it, whichever comes first; the edge
// after uses the next gear's gains. Why halving gears rather than one shift: a per-cycle model of
// the transistor loop (0.7 ps a cycle per fine LSB, 0.4 ps for prop, the FLL as a lag of 30 to
// 60 MHz, the update at the falling edge) showed that one shift from the pull-in gains to the
// tracking gains (prop alone, ki1 8/256 LSB) leaves the integral up to a few LSB off, which the
// tracking gear cannot hold: the phase walked out of the lock window at a -3 LSB preset error.
// Halving kp and ki gear by gear lets the integral settle at each step; with kp0 20, ki0 256,
// gear_flips 2 and gear0 24 that model settled within 23 cycles for preset errors of -6 to +5 LSB,
// steps of 110 to 150 ps, +-20 % of DCO gain and 30 or 60 MHz of FLL bandwidth.
// preset_i = 1 (has priority over run_i): acc' = fine_preset_i << FRAC_W, ds' = 0,
//   fine' = fine_preset_i, prop' = 1, gear' = g_init, cnt' = 0, flips' = 0, valid' = 0.
// preset_i = run_i = 0: every register holds (whatever regear_i and boost_i).
// Reset: the preset of code 512 (acc = 512 << FRAC_W, fine 512, prop 1, gear 0).
// GEARS = 5 with the reset gains (rtl/regs.sv) steps kp 48, 24, 12, 6, 3 then kp1 0 and ki 1023,
// 511, 255, 127, 63 then ki1 4, the gains never going below the tracking gear's; the reset boost
// gear 2 re-enters at kp 12, ki 255.
// Outputs: fine_o = fine, prop_o = prop (registers, no logic after them); integ_o = acc' >> FRAC_W
// (the integral code of this edge's update, without the delta-sigma carry: the lock detector's
// input; while preset, fine_preset_i; while held, acc >> FRAC_W); gear_o = (gear == GEARS), the
// tracking gear (the gear that the next edge uses unless regear_i or boost_i); acc_code_o = acc >>
// FRAC_W of the registered accumulator (the code after the last edge), for the register port's
// read: integ_o is combinational from the sequencer's controls through the 20-bit sum, and on
// the read path (launched at the falling edge, read by the host before the next rising edge) it
// left +22.6 ps of setup slack at the slow corner (the flow's clock-tree report, 2026-12-20).
// GEARS is at most 7 (boost_gear_i is 3 bits).
//
// Why the decision register and the last mux: the decision used to drive every register of the
// logic directly, and the longest path, sgn -> the 20-bit sum -> clamp -> integ -> the lock
// detector's window minimum and maximum -> its subtractions and compares -> the lock registers,
// had 2 ns less the decision's 85 ps: +23 ps of setup slack at the kit's slow corner on SLVT cells
// (the flow bench, CI run of commit 680a50a). The detector's decision also changes as late as the
// falling edge during the band search and acquisition, and reached about 60 flip-flops. Now the
// integral, the gears and every other block read sgn_q (a full cycle from a register), and the
// proportional path keeps its half-cycle latency through one mux; the loop model's integral path
// is one edge late to match (model/loop.py, Dlf's delay).
// Why a delta-sigma: the integral code used to be acc >> FRAC_W, a truncation. acc/2^FRAC_W is
// the loop's estimate of the best code; the truncated code is lower by the fraction, on average
// by half an LSB when the fraction wanders evenly, and the preset (fraction 0) starts the loop at
// the bottom of that interval: a -0.5 LSB bias that the proportional path had to make up. With
// the delta-sigma the carry c is 1 in exactly acc'[FRAC_W-1:0] of every 2^FRAC_W edges while acc'
// stands still (ds returns to its start after 2^FRAC_W additions of the same fraction, and each
// wrap is one carry), so the mean code is acc'/2^FRAC_W exactly: no bias, and the carry pattern is
// spread (first order), not one run.
// Tracking: kp1 adds a step of whole fine LSBs (0.7 MHz at 4 GHz) to the prop unit's 0.4 MHz.
// The tracking gear's step sets the bang-bang loop's bandwidth and its limit cycle (the noise
// budget, model/loop.py); the transistor loop tracks with prop alone (kp1 = 0) and ki1 8/256 LSB.
// The earlier 8-bit bank's LSB (2.84 MHz) needed kp1 = 1 to turn the phase back each decision
// (the locked phase wandered from -14 to +23 ps in runs of 6 to 14 equal decisions at tt); the
// 10-bit bank's integral path with its delta-sigma resolves 1/256 LSB on average.
`timescale 1ps/1ps
module dlf #(
  parameter int FINE_W = 10,  // width of the fine (integral) code
  parameter int FRAC_W = 8,   // fraction bits of the integral accumulator
  parameter int KI_W   = 10,  // width of the integral gains
  parameter int KP_W   = 6,   // width of the proportional gains
  parameter int GEAR_W = 10,  // width of the gear-0 duration and its counter
  parameter int FLIP_W = 8,   // width of the reversal count and its limit
  parameter int GEARS  = 5    // acquisition gears 0 .. GEARS-1 (each halves kp0, ki0); GEARS tracks
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              preset_i,        // load fine_preset_i (priority over run_i)
  input  logic              run_i,           // loop closed
  input  logic              regear_i,        // with run_i: this edge restarts gear 0 (re-acquire)
  input  logic              boost_i,         // with run_i: this edge re-enters gear boost_gear_i
  input  logic [2:0]        boost_gear_i,    // the gear a boost re-enters (>= GEARS: tracking)
  input  logic              up_i,            // decision for the integral and the gears: 1 = feedback lags
  input  logic              up_now_i,        // decision for the last mux alone (fine's kp sign, prop)
  input  logic [FINE_W-1:0] fine_preset_i,
  input  logic [KP_W-1:0]   kp0_i,           // gear-0 proportional step, fine LSBs (halved each gear)
  input  logic [KP_W-1:0]   kp1_i,           // tracking-gear proportional step, fine LSBs
  input  logic [KI_W-1:0]   ki0_i,           // gear-0 integral step, 2^-FRAC_W fine LSBs (halved each gear)
  input  logic [KI_W-1:0]   ki1_i,           // tracking-gear integral step, 2^-FRAC_W fine LSBs
  input  logic [GEAR_W-1:0] gear0_i,         // active edges in each acquisition gear at most
  input  logic [FLIP_W-1:0] gear_flips_i,    // reversals that end an acquisition gear
  input  logic              dsm_en_i,        // delta-sigma of the integral fraction
  output logic [FINE_W-1:0] fine_o,          // to the capacitor DAC's fine bits
  output logic              prop_o,          // to the capacitor DAC's proportional unit
  output logic [FINE_W-1:0] integ_o,         // acc' >> FRAC_W (lock detection, cal_fail)
  output logic [FINE_W-1:0] acc_code_o,      // acc >> FRAC_W, registered (the register readback)
  output logic              gear_o           // 0 acquisition, 1 tracking (gear GEARS)
);
  localparam int G_W = $clog2(GEARS + 1);
  localparam int ACC_W = FINE_W + FRAC_W;     // held accumulator
  localparam int SUM_W = ACC_W + 2;           // carry bit + sign bit
  localparam logic [ACC_W-1:0] ACC_MAX = ACC_W'(((1 << FINE_W) - 1) << FRAC_W);
  localparam logic [FINE_W-1:0] FINE_MAX = '1;
  localparam logic [FINE_W-1:0] FINE_RESET = FINE_W'(1 << (FINE_W - 1));

  logic [ACC_W-1:0]  acc_q, acc_d;
  logic [FRAC_W-1:0] ds_q, ds_d;
  logic [FINE_W-1:0] fine_q, fine_d;
  logic              prop_q, prop_d;
  logic [G_W-1:0]    gear_q, gear_d;
  logic [GEAR_W-1:0] cnt_q, cnt_d;
  logic [FLIP_W-1:0] flips_q, flips_d;
  logic              last_q, last_d, valid_q, valid_d;

  logic [G_W-1:0]    g_init, g_boost, g;
  logic              v, rev, tracking, shift;
  logic [KI_W-1:0]   ki_half;
  logic [KP_W-1:0]   kp_half;
  logic [GEAR_W-1:0] c0, c1;
  logic [FLIP_W-1:0] f0, f1;
  logic [KI_W-1:0]   ki;
  logic [KP_W-1:0]   kp;
  logic signed [SUM_W-1:0] sum;
  logic [ACC_W-1:0]  acc_new, sum_low;
  logic [FRAC_W:0]   ds_sum;
  logic [FRAC_W-1:0] ds_new;
  logic              carry;
  logic [FINE_W:0]   integ_wide;
  logic [FINE_W-1:0] integ;
  logic signed [FINE_W+1:0] fine_sum_dn, fine_sum_up;
  logic [FINE_W-1:0] fine_new_dn, fine_new_up, fine_low_dn, fine_low_up;
  logic [FINE_W-1:0] fine_dn_d, fine_up_d;
  logic              prop_dn_d, prop_up_d;

  assign g_init = ((gear0_i == '0) || (gear_flips_i == '0)) ? G_W'(GEARS) : '0;
  assign g_boost = ((g_init == G_W'(GEARS)) || (boost_gear_i >= 3'(GEARS))) ? G_W'(GEARS)
                                                                           : G_W'(boost_gear_i);
  assign g      = regear_i ? g_init : (boost_i ? g_boost : gear_q);
  assign c0     = (regear_i || boost_i) ? '0 : cnt_q;
  assign f0     = (regear_i || boost_i) ? '0 : flips_q;
  assign v      = regear_i ? 1'b0 : valid_q;
  assign tracking = (g == G_W'(GEARS));
  assign ki_half  = ki0_i >> g;
  assign kp_half  = kp0_i >> g;
  assign ki     = (tracking || ki_half < ki1_i) ? ki1_i : ki_half;
  assign kp     = (tracking || kp_half < kp1_i) ? kp1_i : kp_half;

  // integral path: 20-bit signed sum, clamped to [0, ACC_MAX]
  assign sum = up_i ? SUM_W'(acc_q) - SUM_W'(ki) : SUM_W'(acc_q) + SUM_W'(ki);
  assign sum_low = sum[ACC_W-1:0];
  assign acc_new = (sum < 0) ? '0 : ((sum > $signed(SUM_W'(ACC_MAX))) ? ACC_MAX : sum_low);

  // first-order delta-sigma of the fraction
  assign ds_sum     = dsm_en_i ? ({1'b0, ds_q} + {1'b0, acc_new[FRAC_W-1:0]}) : '0;
  assign carry      = ds_sum[FRAC_W];
  assign ds_new     = ds_sum[FRAC_W-1:0];
  assign integ_wide = {1'b0, acc_new[ACC_W-1:FRAC_W]} + (FINE_W+1)'(carry);
  assign integ      = integ_wide[FINE_W] ? FINE_MAX : integ_wide[FINE_W-1:0];

  // proportional path on the integral code, clamped to the fine range: both signs computed from
  // registered state and up_i, so that up_now_i selects between them at the last mux only
  assign fine_sum_dn = (FINE_W+2)'(integ) - (FINE_W+2)'(kp);
  assign fine_sum_up = (FINE_W+2)'(integ) + (FINE_W+2)'(kp);
  assign fine_low_dn = fine_sum_dn[FINE_W-1:0];
  assign fine_low_up = fine_sum_up[FINE_W-1:0];
  assign fine_new_dn = (fine_sum_dn < 0) ? '0 : fine_low_dn;
  assign fine_new_up = (fine_sum_up > $signed((FINE_W+2)'(FINE_MAX))) ? FINE_MAX : fine_low_up;

  // gear: cycles and reversals since the loop closed
  assign rev = v && (up_i != last_q);
  assign c1  = (c0 == '1) ? c0 : c0 + 1'b1;
  assign f1  = (f0 == '1) ? f0 : f0 + FLIP_W'(rev);
  assign shift = !tracking && ((c1 >= gear0_i) || (f1 >= gear_flips_i));

  always_comb begin
    acc_d   = acc_q;
    ds_d    = ds_q;
    gear_d  = gear_q;
    cnt_d   = cnt_q;
    flips_d = flips_q;
    last_d  = last_q;
    valid_d = valid_q;
    if (preset_i) begin
      acc_d   = {fine_preset_i, {FRAC_W{1'b0}}};
      ds_d    = '0;
      gear_d  = g_init;
      cnt_d   = '0;
      flips_d = '0;
      valid_d = 1'b0;
    end else if (run_i) begin
      acc_d   = acc_new;
      ds_d    = ds_new;
      cnt_d   = shift ? '0 : c1;
      flips_d = shift ? '0 : f1;
      gear_d  = shift ? g + 1'b1 : g;
      last_d  = up_i;
      valid_d = 1'b1;
    end
  end

  // the last mux: fine and prop for either decision, from registered state and up_i alone
  always_comb begin
    fine_dn_d = fine_q;
    fine_up_d = fine_q;
    prop_dn_d = prop_q;
    prop_up_d = prop_q;
    if (preset_i) begin
      fine_dn_d = fine_preset_i;
      fine_up_d = fine_preset_i;
      prop_dn_d = 1'b1;
      prop_up_d = 1'b1;
    end else if (run_i) begin
      fine_dn_d = fine_new_dn;
      fine_up_d = fine_new_up;
      prop_dn_d = 1'b0;
      prop_up_d = 1'b1;
    end
  end
  assign fine_d = up_now_i ? fine_dn_d : fine_up_d;
  assign prop_d = up_now_i ? prop_dn_d : prop_up_d;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q   <= {FINE_RESET, {FRAC_W{1'b0}}};
      ds_q    <= '0;
      fine_q  <= FINE_RESET;
      prop_q  <= 1'b1;
      gear_q  <= '0;
      cnt_q   <= '0;
      flips_q <= '0;
      last_q  <= 1'b0;
      valid_q <= 1'b0;
    end else begin
      acc_q   <= acc_d;
      ds_q    <= ds_d;
      fine_q  <= fine_d;
      prop_q  <= prop_d;
      gear_q  <= gear_d;
      cnt_q   <= cnt_d;
      flips_q <= flips_d;
      last_q  <= last_d;
      valid_q <= valid_d;
    end
  end

  assign fine_o  = fine_q;
  assign prop_o  = prop_q;
  assign integ_o = acc_d[ACC_W-1:FRAC_W];
  assign acc_code_o = acc_q[ACC_W-1:FRAC_W];
  assign gear_o  = (gear_q == G_W'(GEARS));
endmodule
