// dlf_tb: unit bench of rtl/dlf.sv (FINE_W 10, FRAC_W 8, GEARS 5: the instance dut; model_random
// also runs dut3 with GEARS 3 and dut1 with GEARS 1 on the same inputs). +case= selects one case:
//   acc_top      the accumulator at the top of the fine range: no wrap, integ and fine held at 1023
//   acc_bottom   the same at the bottom: held at 0
//   dsm_average  with the fraction f standing, the codes over 2^FRAC_W edges add up to f above the
//                integer code (dsm on), and to 0 (dsm off: truncation)
//   gear0_exact  no reversal: each acquisition gear g = 0 .. 4 lasts exactly gear0 edges (1, 10,
//                37, 1023) with the step kp0 >> g (63, 31, 15, 7, 3), then kp1 (1) for good; gear_o
//                is 0 through the last edge of gear 4 and 1 from the edge that enters gear 5
//   gear_flips   gear0 long: each acquisition gear ends at the edge of the gear_flips-th reversal
//                counted in it (1, 3, 6 with runs of 1; 3 with runs of 3): gear 0 lasts
//                gear_flips * run + 1 edges (the loop's first decision reverses nothing), gears 1 .. 4
//                gear_flips * run each; gear_o rises at the edge that enters gear 5
//   gear_mixed   gear0 12, gear_flips 4: a gear that ends by its count with 3 reversals in it, one
//                that ends by reversals after 9 edges, one by its count right after that, one whose
//                first edge is a reversal (counted in it): both counts restart at each shift; then
//                the tracking gear is kept through 1100 edges of reversals (cnt and flips saturate
//                at 1023 and 255)
//   gains        each gear's kp (from fine) and ki (from acc): kp0 >> g and ki0 >> g, never below kp1
//                and ki1, and kp1, ki1 in the tracking gear (63/1023 halving to 3/63, then 1/1; the
//                gains 48, 24, 12, 6, 4 / 512, 256, 192, 192, 192, then 4/192; kp0, ki0 below
//                kp1, ki1: kp1, ki1 throughout; kp1 = ki1 = 0 in the tracking gear although
//                kp0 >> 5 = 1, ki0 >> 5 = 20)
//   gear_init    reset: gear 0; a preset enters the tracking gear (gear_o 1 at once, kp1 from the
//                loop's first edge) when gear0 = 0 or gear_flips = 0 or both, gear 0 otherwise (also
//                from the tracking gear)
//   regear       a regear edge in the tracking gear restarts gear 0 at that edge (kp0, ki0, the
//                integral kept) and the whole schedule after it; within gear 0 it clears both counts
//                and its own decision is no reversal; with gear0 = 0 it enters the tracking gear;
//                regear without run holds, preset has priority over it
//   boost        from the tracking gear (the reset gains 48/0, 1023/4, boost gear 2): the boost edge
//                is gear 2's first (kp 12, ki 255 at that edge, the integral kept), cnt 1 and flips 0
//                after it; from within an acquisition gear with counts it clears both (and its own
//                reversal counts); then gears 2 .. 4 and tracking as the schedule says (4 reversals
//                each); boost_gear 5 or 7 and a schedule that starts in tracking (gear0 0): a
//                tracking edge; boost without run holds; regear and preset have priority over it
//   preset       preset loads fine, acc = fine << 8, prop 1 and has priority over run
//   model_random 30000 edges of seeded random decisions, gains, limits, presets, regears, boosts
//                (random boost gears 0 .. 7) and holds:
//                at every edge every output and register of the three instances equals the header's
//                equations computed here (acc_code_o of dut: acc >> 8 after the edge); every gear
//                and both ends of a gear (count, reversals)
//                occur, and regears both in acquisition and in tracking
`timescale 1ps/1ps
module dlf_tb;
  `include "check.svh"
  localparam int NM = 3;                // instances: GEARS 5 (dut), 3 (dut3), 1 (dut1)
  localparam int ACC_MAX = 1023 * 256;
  logic clk = 1'b1, rst_n = 1'b1;
  logic preset = 1'b0, run = 1'b0, regear = 1'b0, boost = 1'b0, up = 1'b0, dsm = 1'b1;
  logic [2:0] boost_gear = 3'd2;
  logic [9:0] fine_preset = 10'd512, ki0 = '0, ki1 = '0, gear0 = 10'd0;
  logic [5:0] kp0 = '0, kp1 = '0;
  logic [7:0] gear_flips = 8'd255;
  logic [9:0] fine, integ, fine3, integ3, fine1, integ1, acc_code;
  logic prop, gear, prop3, gear3, prop1, gear1;

  // the inputs of every instance: the same signals
  `define DLF_INPUTS \
    .clk_i(clk), .rst_ni(rst_n), .preset_i(preset), .run_i(run), .regear_i(regear), .boost_i(boost), \
    .boost_gear_i(boost_gear), .up_i(up), .up_now_i(up), \
    .fine_preset_i(fine_preset), .kp0_i(kp0), .kp1_i(kp1), .ki0_i(ki0), .ki1_i(ki1), \
    .gear0_i(gear0), .gear_flips_i(gear_flips), .dsm_en_i(dsm)
  dlf dut (
    `DLF_INPUTS,
    .fine_o(fine), .prop_o(prop), .integ_o(integ), .acc_code_o(acc_code), .gear_o(gear)
  );
  dlf #(.GEARS(3)) dut3 (
    `DLF_INPUTS,
    .fine_o(fine3), .prop_o(prop3), .integ_o(integ3), .gear_o(gear3)
  );
  dlf #(.GEARS(1)) dut1 (
    `DLF_INPUTS,
    .fine_o(fine1), .prop_o(prop1), .integ_o(integ1), .gear_o(gear1)
  );
  `undef DLF_INPUTS
  always #2000 clk = ~clk;

  // ---- the header's equations, per instance, for model_random (written from the header, not
  // from the code) ----
  int  r_acc[NM], r_ds[NM], r_fine[NM], r_prop[NM], r_gear[NM], r_cnt[NM], r_flips[NM];
  int  r_last[NM], r_valid[NM], r_integ[NM], pre_integ[NM];
  int  visits[NM][6], by_count[NM], by_flips[NM], regears_acq[NM], regears_trk[NM];
  int  boosts_acq[NM], boosts_trk[NM];
  bit  model_on = 1'b0;
  int  compared = 0, mismatches = 0;

  function automatic int gears_of(input int m);
    return (m == 0) ? 5 : (m == 1) ? 3 : 1;
  endfunction
  function automatic int max2(input int a, input int b);
    return (a > b) ? a : b;
  endfunction
  function automatic int min2(input int a, input int b);
    return (a < b) ? a : b;
  endfunction
  // the gear's gains (header: kp = (g == GEARS) ? kp1 : max(kp0 >> g, kp1), ki alike)
  function automatic int gain_of(input int g, input int gears, input int k0, input int k1);
    return (g == gears) ? k1 : max2(k0 >> g, k1);
  endfunction

  task automatic ref_reset();
    for (int m = 0; m < NM; m++) begin
      r_acc[m] = 512 * 256; r_ds[m] = 0; r_fine[m] = 512; r_prop[m] = 1; r_gear[m] = 0;
      r_cnt[m] = 0; r_flips[m] = 0; r_last[m] = 0; r_valid[m] = 0;
      for (int g = 0; g < 6; g++) visits[m][g] = 0;
      by_count[m] = 0; by_flips[m] = 0; regears_acq[m] = 0; regears_trk[m] = 0;
      boosts_acq[m] = 0; boosts_trk[m] = 0;
    end
  endtask

  task automatic ref_edge(input bit p, input bit r, input bit rg, input bit u, input bit b);
    int gs, gi, gb, g, c0, f0, v, ki, kp, s, a, t, c, dsn, ig, fn, rv, c1, f1;
    bit sh;
    for (int m = 0; m < NM; m++) begin
      gs = gears_of(m);
      gi = (gear0 == 0 || gear_flips == 0) ? gs : 0;
      gb = (gi == gs || int'(boost_gear) >= gs) ? gs : int'(boost_gear);
      if (p) begin
        r_integ[m] = fine_preset;
        r_acc[m] = fine_preset * 256; r_ds[m] = 0; r_fine[m] = fine_preset; r_prop[m] = 1;
        r_gear[m] = gi; r_cnt[m] = 0; r_flips[m] = 0; r_valid[m] = 0;
      end else if (r) begin
        g  = rg ? gi : b ? gb : r_gear[m];
        c0 = (rg || b) ? 0 : r_cnt[m];
        f0 = (rg || b) ? 0 : r_flips[m];
        v  = rg ? 0 : r_valid[m];
        ki = gain_of(g, gs, ki0, ki1);
        kp = gain_of(g, gs, kp0, kp1);
        s  = u ? r_acc[m] - ki : r_acc[m] + ki;
        a  = (s < 0) ? 0 : (s > ACC_MAX) ? ACC_MAX : s;
        if (dsm) begin
          t = r_ds[m] + a % 256; c = t / 256; dsn = t % 256;
        end else begin
          c = 0; dsn = 0;
        end
        ig = min2(a / 256 + c, 1023);
        fn = u ? ig - kp : ig + kp;
        fn = (fn < 0) ? 0 : (fn > 1023) ? 1023 : fn;
        rv = (v != 0 && int'(u) != r_last[m]) ? 1 : 0;
        c1 = min2(c0 + 1, 1023);
        f1 = min2(f0 + rv, 255);
        sh = (g != gs) && (c1 >= gear0 || f1 >= gear_flips);
        visits[m][g]++;
        if (sh && f1 >= gear_flips && c1 < gear0) by_flips[m]++;
        if (sh && c1 >= gear0 && f1 < gear_flips) by_count[m]++;
        if (rg && r_gear[m] == gs) regears_trk[m]++;
        if (rg && r_gear[m] < gs && (r_cnt[m] > 0 || r_flips[m] > 0)) regears_acq[m]++;
        if (b && !rg && r_gear[m] == gs && gb < gs) boosts_trk[m]++;
        if (b && !rg && r_gear[m] < gs && (r_cnt[m] > 0 || r_flips[m] > 0)) boosts_acq[m]++;
        r_integ[m] = a / 256;
        r_acc[m] = a; r_ds[m] = dsn; r_fine[m] = fn; r_prop[m] = u ? 0 : 1;
        r_gear[m] = sh ? g + 1 : g; r_cnt[m] = sh ? 0 : c1; r_flips[m] = sh ? 0 : f1;
        r_last[m] = u; r_valid[m] = 1;
      end else begin
        r_integ[m] = r_acc[m] / 256;
      end
    end
  endtask

  function automatic bit same(input int m, input int f, input int pr, input int go, input int ig,
                              input int a, input int d, input int ge, input int cn, input int fl,
                              input int la, input int va);
    return f == r_fine[m] && pr == r_prop[m] && go == ((r_gear[m] == gears_of(m)) ? 1 : 0) &&
           ig == r_integ[m] && a == r_acc[m] && d == r_ds[m] && ge == r_gear[m] && cn == r_cnt[m] &&
           fl == r_flips[m] && la == r_last[m] && va == r_valid[m];
  endfunction

  task automatic ref_compare();
    bit ok0, ok1, ok2;
    ok0 = same(0, fine, prop, gear, pre_integ[0], dut.acc_q, dut.ds_q, dut.gear_q, dut.cnt_q,
               dut.flips_q, dut.last_q, dut.valid_q) && acc_code == 10'(r_acc[0] >> 8);
    ok1 = same(1, fine3, prop3, gear3, pre_integ[1], dut3.acc_q, dut3.ds_q, dut3.gear_q, dut3.cnt_q,
               dut3.flips_q, dut3.last_q, dut3.valid_q);
    ok2 = same(2, fine1, prop1, gear1, pre_integ[2], dut1.acc_q, dut1.ds_q, dut1.gear_q, dut1.cnt_q,
               dut1.flips_q, dut1.last_q, dut1.valid_q);
    compared++;
    if (!(ok0 && ok1 && ok2)) begin
      mismatches++;
      if (mismatches <= 5)
        $display("mismatch at compared edge %0d: GEARS 5 %0d, 3 %0d, 1 %0d; GEARS 5 rtl fine %0d gear_q %0d cnt %0d flips %0d acc %0d, equations fine %0d gear %0d cnt %0d flips %0d acc %0d",
                 compared, ok0, ok1, ok2, fine, dut.gear_q, dut.cnt_q, dut.flips_q, dut.acc_q,
                 r_fine[0], r_gear[0], r_cnt[0], r_flips[0], r_acc[0]);
    end
  endtask

  // one active (falling) edge with these inputs; integ_o read 1 ns before it, the rest 1 ps after
  task automatic edge_with(input bit p, input bit r, input bit u, input bit g = 1'b0, input bit b = 1'b0);
    @(posedge clk);
    preset = p; run = r; up = u; regear = g; boost = b;
    #1000;
    pre_integ[0] = integ; pre_integ[1] = integ3; pre_integ[2] = integ1;
    @(negedge clk);
    #1;
    if (model_on) begin
      ref_edge(p, r, g, u, b);
      ref_compare();
    end
    regear = 1'b0;
    boost = 1'b0;
  endtask

  // the integral code that the last edge wrote (integ_o is acc' of the coming edge)
  function automatic int integ_q();
    return int'(dut.acc_q >> 8);
  endfunction

  task automatic load(input int code);
    edge_with(1, 0, 0);
    fine_preset = 10'(code);
    edge_with(1, 0, 0);
    preset = 0;
  endtask

  // gear of the edge just made, from the proportional step: fine = integ -+ kp, ki = 0
  function automatic int step_of(input int base);
    return (fine > base) ? fine - base : base - fine;
  endfunction

  // the GEARS = 5 instance's gain in gear g with these settings
  function automatic int kp_in(input int g);
    return gain_of(g, 5, kp0, kp1);
  endfunction
  function automatic int ki_in(input int g);
    return gain_of(g, 5, ki0, ki1);
  endfunction

  // seeded decisions and settings for model_random
  int unsigned rseed = 32'd20261219;
  function automatic int rnd(input int n);
    rseed = rseed * 32'd1103515245 + 32'd12345;
    return int'((rseed >> 8) % n);
  endfunction
  task automatic random_settings();
    int pick;
    pick = rnd(20);
    gear0 = (pick == 0) ? 10'd0 : (pick < 4) ? 10'd1 : (pick < 7) ? 10'd2 : (pick < 10) ? 10'd3 :
            (pick < 13) ? 10'd5 : (pick < 16) ? 10'd8 : (pick < 18) ? 10'd13 : (pick < 19) ? 10'd30 : 10'd1023;
    pick = rnd(20);
    gear_flips = (pick == 0) ? 8'd0 : (pick < 5) ? 8'd1 : (pick < 9) ? 8'd2 : (pick < 12) ? 8'd3 :
                 (pick < 15) ? 8'd4 : (pick < 18) ? 8'd7 : 8'd255;
    kp0 = 6'(rnd(64));
    kp1 = (rnd(4) == 0) ? 6'(rnd(64)) : 6'(rnd(8));
    ki0 = 10'(rnd(1024));
    ki1 = (rnd(4) == 0) ? 10'(rnd(1024)) : 10'(rnd(64));
    dsm = 1'(rnd(2));
    fine_preset = 10'(rnd(1024));
    boost_gear = 3'(rnd(8));
  endtask

  string name;
  int n, sum, prev, g0_edges, want, e, bad, flips_n, runlen, len, p_flip;
  int per_gear[6];
  int bounds[5];
  string seq;
  bit ok, ok_go, u;

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "dlf_tb: +case= is missing");
    #100 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    @(negedge clk); #1;
    check(fine == 10'd512 && prop == 1'b1 && dut.acc_q == 18'(512 << 8), "reset is the preset of 512");
    if (name == "acc_top") begin
        load(1020);
        ki0 = 10'd1023; ki1 = 10'd1023; kp0 = 6'd0; kp1 = 6'd0; gear0 = 10'd5;
        ok = 1'b1; prev = 1020;
        for (int i = 0; i < 40; i++) begin
          edge_with(0, 1, 0);           // up = 0: slow down, acc + ki
          if (integ_q() < prev || integ_q() < 1020) ok = 1'b0;
          prev = integ_q();
        end
        check(ok, "integral code never falls while acc + ki runs into the top (no wrap)");
        check(integ_q() == 1023 && fine == 10'd1023, $sformatf("held at the top: integ %0d fine %0d", integ_q(), fine));
        check(dut.acc_q == 18'(1023 << 8), $sformatf("acc = ACC_MAX = 1023 << 8 (%0d)", dut.acc_q));
        kp1 = 6'd63;
        edge_with(0, 1, 0);
        check(fine == 10'd1023, $sformatf("fine + kp clamps at 1023 (%0d)", fine));
        edge_with(0, 1, 1);
        check(fine == 10'd956, $sformatf("one step down from the top: fine %0d = 1019 - 63", fine));
        check(integ_q() == 1019, $sformatf("acc - ki from the top: integ %0d = 1019", integ_q()));
    end else if (name == "acc_bottom") begin
        load(3);
        ki0 = 10'd1023; ki1 = 10'd1023; gear0 = 10'd5;
        ok = 1'b1; prev = 3;
        for (int i = 0; i < 40; i++) begin
          edge_with(0, 1, 1);           // up = 1: speed up, acc - ki
          if (integ_q() > prev || integ_q() > 3) ok = 1'b0;
          prev = integ_q();
        end
        check(ok, "integral code never rises while acc - ki runs into the bottom (no wrap)");
        check(integ_q() == 0 && fine == 10'd0 && dut.acc_q == '0, $sformatf("held at 0: integ %0d fine %0d", integ_q(), fine));
        kp1 = 6'd63;
        edge_with(0, 1, 1);
        check(fine == 10'd0, "fine - kp clamps at 0");
        edge_with(0, 1, 0);
        check(integ_q() == 3 && fine == 10'd66, $sformatf("one step up from the bottom: integ %0d fine %0d", integ_q(), fine));
    end else if (name == "dsm_average") begin
        for (int k = 0; k < 4; k++) begin
          int frac;
          frac = (k == 0) ? 77 : (k == 1) ? 1 : (k == 2) ? 255 : 128;
          dsm = (k != 3) ? 1'b1 : 1'b0;
          gear0 = 10'd0;                  // the tracking gear (kp1, ki1) from the preset on
          kp1 = 6'd0;
          load(500);
          ki1 = 10'(frac);
          edge_with(0, 1, 0);             // acc = 500 * 256 + frac
          ki1 = 10'd0;
          sum = 0; ok = 1'b1;
          for (int i = 0; i < 256; i++) begin
            edge_with(0, 1, i % 2);
            sum += int'(fine) - 500;
            if (fine != 10'd500 && fine != 10'd501) ok = 1'b0;
          end
          if (dsm) begin
            check(sum == frac, $sformatf("dsm on, fraction %0d/256: codes over 256 edges add %0d above 500", frac, sum));
            check(ok, "dsm on: the codes are 500 and 501 only");
          end else begin
            check(sum == 0, $sformatf("dsm off, fraction %0d/256: truncated codes add %0d (the -0.5 LSB bias)", frac, sum));
          end
        end
    end else if (name == "gear0_exact") begin
        for (int k = 0; k < 4; k++) begin
          want = (k == 0) ? 1 : (k == 1) ? 10 : (k == 2) ? 37 : 1023;
          gear0 = 10'(want); gear_flips = 8'd255;
          kp0 = 6'd63; kp1 = 6'd1; ki0 = '0; ki1 = '0;
          load(512);
          check(gear == 1'b0 && dut.gear_q == '0, $sformatf("gear0 = %0d: the preset enters gear 0", want));
          for (int g = 0; g < 6; g++) per_gear[g] = 0;
          ok = 1'b1; ok_go = 1'b1; bad = -1;
          for (int i = 0; i < 5 * want + 20; i++) begin
            edge_with(0, 1, 1);           // one decision throughout: no reversal
            e = (i / want < 5) ? i / want : 5;          // edge i (from 0) is in gear i / gear0
            for (int g = 0; g < 6; g++) if (step_of(512) == kp_in(g)) per_gear[g]++;
            if (step_of(512) != kp_in(e)) begin
              ok = 1'b0;
              if (bad < 0) bad = i;
            end
            if (gear !== ((i + 1 >= 5 * want) ? 1'b1 : 1'b0)) ok_go = 1'b0;
          end
          check(ok && per_gear[0] == want && per_gear[1] == want && per_gear[2] == want && per_gear[3] == want &&
                per_gear[4] == want && per_gear[5] == 20,
                $sformatf("gear0 = %0d: %0d, %0d, %0d, %0d, %0d edges of steps 63, 31, 15, 7, 3, then %0d of kp1 1 (first wrong edge %0d)",
                          want, per_gear[0], per_gear[1], per_gear[2], per_gear[3], per_gear[4], per_gear[5], bad));
          check(ok_go && dut.gear_q == 3'd5, $sformatf("gear0 = %0d: gear_o 0 through edge %0d, 1 from edge %0d (gear 5 entered) on",
                                                    want, 5 * want - 1, 5 * want));
        end
    end else if (name == "gear_flips") begin
        for (int k = 0; k < 4; k++) begin
          flips_n = (k == 0) ? 1 : (k == 1) ? 3 : 6;
          runlen  = (k == 3) ? 3 : 1;
          if (k == 3) flips_n = 3;
          gear0 = 10'd1000; gear_flips = 8'(flips_n);
          kp0 = 6'd63; kp1 = 6'd1; ki0 = '0; ki1 = '0;
          load(512);
          // runs of runlen decisions: reversals at edges runlen + 1, 2 runlen + 1, ... (from 1)
          len = flips_n * runlen;
          for (int g = 0; g < 6; g++) per_gear[g] = 0;
          ok = 1'b1; ok_go = 1'b1; bad = -1;
          for (int i = 0; i < 5 * len + 1 + 20; i++) begin
            edge_with(0, 1, (i / runlen) % 2);
            e = (i < len + 1) ? 0 : min2(1 + (i - len - 1) / len, 5);
            for (int g = 0; g < 6; g++) if (step_of(512) == kp_in(g)) per_gear[g]++;
            if (step_of(512) != kp_in(e)) begin
              ok = 1'b0;
              if (bad < 0) bad = i;
            end
            if (gear !== ((i + 1 >= 5 * len + 1) ? 1'b1 : 1'b0)) ok_go = 1'b0;
          end
          check(ok && per_gear[0] == len + 1 && per_gear[1] == len && per_gear[2] == len && per_gear[3] == len &&
                per_gear[4] == len && per_gear[5] == 20,
                $sformatf("gear_flips = %0d, runs of %0d: %0d, %0d, %0d, %0d, %0d edges in gears 0 .. 4 (expected %0d, then %0d each)",
                          flips_n, runlen, per_gear[0], per_gear[1], per_gear[2], per_gear[3], per_gear[4], len + 1, len));
          check(ok_go, $sformatf("gear_flips = %0d, runs of %0d: gear_o rises at edge %0d, where gear 5 is entered",
                                 flips_n, runlen, 5 * len + 1));
        end
    end else if (name == "gear_mixed") begin
        // edges 1-12 gear 0: 3 reversals (2, 3, 4), ends by its count at 12;
        // 13-21 gear 1: 4 reversals (18 .. 21), ends by them after 9 edges;
        // 22-33 gear 2: no reversal, ends by its count; 34-37 gear 3: reversals at 34 (its first
        // edge, against edge 33's decision), 35, 36, 37; 38-49 gear 4 by its count; 50 on tracking
        seq = {"1010", "00000000", "00000", "1010", "000000000000", "1010", "000000000000"};
        bounds[0] = 12; bounds[1] = 21; bounds[2] = 33; bounds[3] = 37; bounds[4] = 49;
        gear0 = 10'd12; gear_flips = 8'd4;
        kp0 = 6'd63; kp1 = 6'd1; ki0 = '0; ki1 = '0;
        load(512);
        ok = 1'b1; ok_go = 1'b1; bad = -1;
        for (int g = 0; g < 6; g++) per_gear[g] = 0;
        for (int i = 1; i <= 49 + 1100; i++) begin
          u = (i <= 49) ? (seq[i - 1] == "1") : ((i - 50) % 2 == 0);   // from edge 50: 1, 0, 1, ...
          edge_with(0, 1, u);
          e = 0;
          for (int b = 0; b < 5; b++) if (i > bounds[b]) e++;
          if (step_of(512) == kp_in(e)) per_gear[e]++;
          else begin
            ok = 1'b0;
            if (bad < 0) bad = i;
          end
          if (gear !== ((i >= 49) ? 1'b1 : 1'b0)) ok_go = 1'b0;
        end
        check(ok, $sformatf("gears 0 .. 4 on edges 1-12, 13-21, 22-33, 34-37, 38-49 (%0d, %0d, %0d, %0d, %0d edges; first wrong edge %0d)",
                            per_gear[0], per_gear[1], per_gear[2], per_gear[3], per_gear[4], bad));
        check(ok_go, "gear_o 0 through edge 48, 1 from edge 49 (gear 5 entered)");
        check(per_gear[5] == 1100 && dut.gear_q == 3'd5,
              $sformatf("the tracking gear is kept through 1100 edges of reversals (%0d at kp1)", per_gear[5]));
        check(dut.cnt_q == 10'd1023 && dut.flips_q == 8'd255,
              $sformatf("in the tracking gear the counts saturate: cnt %0d (1023), flips %0d (255)", dut.cnt_q, dut.flips_q));
    end else if (name == "gains") begin
        for (int k = 0; k < 4; k++) begin
          // k 0: halving all the way; 1: the reset gains (clamped from gear 2 / gear 4);
          // 2: kp0, ki0 below kp1, ki1; 3: kp1 = ki1 = 0 (the tracking gear's own, not kp0 >> 5)
          gear0 = 10'd4; gear_flips = 8'd255;
          if (k == 0) begin kp0 = 6'd63; kp1 = 6'd1; ki0 = 10'd1023; ki1 = 10'd1;  u = 1'b0; load(100); end
          if (k == 1) begin kp0 = 6'd48; kp1 = 6'd4; ki0 = 10'd512;  ki1 = 10'd192; u = 1'b1; load(900); end
          if (k == 2) begin kp0 = 6'd2;  kp1 = 6'd5; ki0 = 10'd10;   ki1 = 10'd40;  u = 1'b0; load(500); end
          if (k == 3) begin kp0 = 6'd40; kp1 = 6'd0; ki0 = 10'd640;  ki1 = 10'd0;   u = 1'b1; load(600); end
          dsm = 1'b0;                     // fine = integ -+ kp exactly
          ok = 1'b1; bad = -1;
          for (int i = 0; i < 4 * 5 + 8; i++) begin
            prev = dut.acc_q;
            edge_with(0, 1, u);
            e = min2(i / 4, 5);
            if ((u ? prev - int'(dut.acc_q) : int'(dut.acc_q) - prev) != ki_in(e) ||
                (u ? integ_q() - int'(fine) : int'(fine) - integ_q()) != kp_in(e)) begin
              ok = 1'b0;
              if (bad < 0) bad = i;
            end
          end
          check(ok, $sformatf("kp0 %0d kp1 %0d ki0 %0d ki1 %0d: kp %0d %0d %0d %0d %0d then %0d, ki %0d %0d %0d %0d %0d then %0d, 4 edges each (first wrong edge %0d)",
                              kp0, kp1, ki0, ki1, kp_in(0), kp_in(1), kp_in(2), kp_in(3), kp_in(4), kp_in(5),
                              ki_in(0), ki_in(1), ki_in(2), ki_in(3), ki_in(4), ki_in(5), bad));
          dsm = 1'b1;
        end
        // the expected gains above come from gain_of(): pin its values for the reset gains against
        // the header's list (kp 48, 24, 12, 6, 3 then kp1 0, ki 1023, 511, 255, 127, 63 then ki1 4),
        // for a floor (kp1 4, ki1 192) and for k 3
        check(gain_of(0, 5, 48, 0) == 48 && gain_of(1, 5, 48, 0) == 24 && gain_of(2, 5, 48, 0) == 12 &&
              gain_of(3, 5, 48, 0) == 6 && gain_of(4, 5, 48, 0) == 3 && gain_of(5, 5, 48, 0) == 0 &&
              gain_of(0, 5, 1023, 4) == 1023 && gain_of(1, 5, 1023, 4) == 511 && gain_of(2, 5, 1023, 4) == 255 &&
              gain_of(3, 5, 1023, 4) == 127 && gain_of(4, 5, 1023, 4) == 63 && gain_of(5, 5, 1023, 4) == 4 &&
              gain_of(4, 5, 48, 4) == 4 && gain_of(2, 5, 512, 192) == 192 &&
              gain_of(5, 5, 40, 0) == 0 && gain_of(4, 5, 40, 0) == 2,
              "the bench's gains: 48, 24, 12, 6, 3, 0 and 1023, 511, 255, 127, 63, 4 as the header lists them");
    end else if (name == "gear_init") begin
        check(gear == 1'b0 && dut.gear_q == '0, "reset: gear 0");
        for (int k = 0; k < 5; k++) begin
          // k 0: gear0 0; 1: gear_flips 0; 2: both 0; 3: neither (gear 0); 4: neither, from the
          // tracking gear reached by the schedule (k 3 starts from the tracking gear that k 2's preset set)
          gear0 = (k == 0 || k == 2) ? 10'd0 : 10'd7;
          gear_flips = (k == 1 || k == 2) ? 8'd0 : 8'd5;
          kp0 = 6'd63; kp1 = 6'd1; ki0 = '0; ki1 = '0;
          if (k == 4) begin
            gear0 = 10'd1;
            load(512);
            repeat (5) edge_with(0, 1, 1);
            check(gear == 1'b1, "gear0 1: tracking after 5 edges");
            gear0 = 10'd7;
          end
          prev = dut.gear_q;
          load(512);
          want = (k < 3) ? 1 : 0;
          check(gear == 1'(want) && dut.gear_q == 3'((k < 3) ? 5 : 0),
                $sformatf("gear0 %0d gear_flips %0d: the preset enters gear %0d (gear_o %0d)", gear0, gear_flips,
                          dut.gear_q, gear));
          ok = 1'b1;
          for (int i = 0; i < 40; i++) begin
            edge_with(0, 1, i % 2);
            if (i == 0 && step_of(512) != ((k < 3) ? 1 : 63)) ok = 1'b0;
            if (k < 3 && (step_of(512) != 1 || gear !== 1'b1)) ok = 1'b0;
          end
          if (k < 3) check(ok, $sformatf("gear0 %0d gear_flips %0d: the first loop edge steps kp1 1, and 40 edges stay in the tracking gear",
                                         gear0, gear_flips));
          else check(ok, $sformatf("gear0 %0d gear_flips %0d, preset from gear %0d: the first loop edge steps kp0 63",
                                   gear0, gear_flips, prev));
        end
    end else if (name == "regear") begin
        // from the tracking gear: the regear edge is gear 0's first, the schedule starts again
        gear0 = 10'd6; gear_flips = 8'd255; kp0 = 6'd63; kp1 = 6'd1; ki0 = 10'd128; ki1 = 10'd64;
        dsm = 1'b0;                       // fine = integ + kp exactly
        load(512);
        for (int i = 0; i < 40; i++) edge_with(0, 1, 0);   // acc + 6 * 128 + 34 * 64
        check(gear == 1'b1 && dut.gear_q == 3'd5, "tracking after 40 edges (5 gears of 6)");
        prev = dut.acc_q;
        edge_with(0, 1, 0, 1);
        check(dut.acc_q == 18'(prev + 128), $sformatf("regear keeps the integral and adds ki0 (acc %0d after %0d)", dut.acc_q, prev));
        check(step_of(integ_q()) == 63 && gear == 1'b0, $sformatf("the regear edge is a gear-0 edge (step %0d, gear_o %0d)",
                                                                 step_of(integ_q()), gear));
        for (int g = 0; g < 6; g++) per_gear[g] = 0;
        per_gear[0] = 1; ok = 1'b1; ok_go = 1'b1; bad = -1;
        for (int j = 2; j <= 40; j++) begin
          prev = dut.acc_q;
          edge_with(0, 1, 0);
          e = min2((j - 1) / 6, 5);
          if (step_of(integ_q()) == kp_in(e) && int'(dut.acc_q) - prev == ki_in(e)) per_gear[e]++;
          else begin
            ok = 1'b0;
            if (bad < 0) bad = j;
          end
          if (gear !== ((j >= 30) ? 1'b1 : 1'b0)) ok_go = 1'b0;
        end
        check(ok && per_gear[0] == 6 && per_gear[1] == 6 && per_gear[2] == 6 && per_gear[3] == 6 && per_gear[4] == 6 &&
              per_gear[5] == 10,
              $sformatf("from the regear edge gears 0 .. 4 last 6 edges each again (%0d %0d %0d %0d %0d), then kp1 (first wrong edge %0d)",
                        per_gear[0], per_gear[1], per_gear[2], per_gear[3], per_gear[4], bad));
        check(ok_go, "gear_o 0 from the regear edge through its 29th edge, 1 from the 30th (gear 5 entered)");
        dsm = 1'b1;
        // within gear 0, with counts: the regear clears both; its own decision is no reversal
        gear0 = 10'd10; gear_flips = 8'd2; ki0 = '0; ki1 = '0;
        load(512);
        edge_with(0, 1, 1); edge_with(0, 1, 0); edge_with(0, 1, 0);      // one reversal (edge 2)
        check(dut.gear_q == '0 && dut.cnt_q == 10'd3 && dut.flips_q == 8'd1,
              $sformatf("before the regear: gear 0, cnt 3, flips 1 (%0d, %0d, %0d)", dut.gear_q, dut.cnt_q, dut.flips_q));
        edge_with(0, 1, 1, 1);                                            // differs from the last
        check(dut.gear_q == '0 && dut.cnt_q == 10'd1 && dut.flips_q == 8'd0 && step_of(512) == 63,
              $sformatf("the regear edge: gear 0, cnt 1, flips 0 (%0d, %0d, %0d)", dut.gear_q, dut.cnt_q, dut.flips_q));
        g0_edges = 1; ok = 1'b1;
        for (int j = 2; j <= 20; j++) begin
          edge_with(0, 1, (j < 5) ? 1'b1 : 1'b0);                        // one reversal, at its 5th edge
          if (step_of(512) == 63) begin
            g0_edges++;
            if (j > 10) ok = 1'b0;
          end else if (step_of(512) != 31 || j <= 10) ok = 1'b0;
        end
        check(ok && g0_edges == 10, $sformatf("gear 0 lasts gear0 = 10 edges from the regear edge, one reversal in them (%0d)",
                                              g0_edges));
        // regear with gear0 = 0: the tracking gear
        gear0 = 10'd6; gear_flips = 8'd3;
        load(512);
        repeat (8) edge_with(0, 1, 1);
        check(dut.gear_q == 3'd1 && gear == 1'b0, "gear 1 after 8 edges of gear0 6");
        gear0 = 10'd0;
        edge_with(0, 1, 1, 1);
        check(step_of(512) == 1 && gear == 1'b1 && dut.gear_q == 3'd5,
              $sformatf("a regear edge with gear0 = 0 is a tracking edge (step %0d, gear %0d)", step_of(512), dut.gear_q));
        // regear without run: every register holds; with preset: the preset
        gear0 = 10'd6;
        prev = dut.acc_q; n = fine;
        edge_with(0, 0, 0, 1);
        check(dut.acc_q == 18'(prev) && fine == 10'(n) && dut.gear_q == 3'd5 && gear == 1'b1,
              "regear with run 0: hold, still tracking");
        fine_preset = 10'd300;
        edge_with(1, 1, 0, 1);
        check(fine == 10'd300 && dut.gear_q == '0 && dut.cnt_q == '0 && !dut.valid_q,
              "regear with preset: the preset (gear 0, counts 0)");
    end else if (name == "boost") begin
        // the reset gains (rtl/regs.sv): kp 48, 24, 12, 6, 3 then 0; ki 1023, 511, 255, 127, 63 then 4
        gear0 = 10'd500; gear_flips = 8'd4; kp0 = 6'd48; kp1 = 6'd0; ki0 = 10'd1023; ki1 = 10'd4;
        boost_gear = 3'd2; dsm = 1'b0;                   // fine = integ -+ kp exactly
        load(512);
        for (int i = 0; i < 41; i++) edge_with(0, 1, 1'(i % 2));   // 5 + 4 * 4 edges, then 20 tracking
        check(gear == 1'b1 && dut.gear_q == 3'd5, $sformatf("tracking after 21 alternating edges (gear %0d)", dut.gear_q));
        for (int i = 0; i < 10; i++) edge_with(0, 1, 1'b1);          // a run of up, tracking: kp 0, ki 4
        check(step_of(integ_q()) == 0 && gear == 1'b1, "a run in the tracking gear steps kp1 0");
        prev = dut.acc_q;
        edge_with(0, 1, 1'b1, 1'b0, 1'b1);                           // the boost edge, in the run
        check(int'(dut.acc_q) == prev - 255 && step_of(integ_q()) == 12 && fine == 10'(integ_q() - 12),
              $sformatf("the boost edge is gear 2's first: ki 255 (acc %0d after %0d), kp 12 (step %0d)",
                        dut.acc_q, prev, step_of(integ_q())));
        check(dut.gear_q == 3'd2 && dut.cnt_q == 10'd1 && dut.flips_q == 8'd0 && gear == 1'b0,
              $sformatf("after the boost edge: gear 2, cnt 1, flips 0, gear_o 0 (%0d, %0d, %0d, %0d)",
                        dut.gear_q, dut.cnt_q, dut.flips_q, gear));
        // the run goes on in gear 2; then alternating: 4 reversals a gear, 2, 3, 4, then tracking
        ok = 1'b1; bad = -1;
        for (int g = 0; g < 6; g++) per_gear[g] = 0;
        for (int j = 0; j < 60; j++) begin
          prev = dut.acc_q;
          u = (j < 20) ? 1'b1 : 1'(j % 2);
          edge_with(0, 1, u);
          // edge j's gear: 2 through the run and the first 4 reversals (j 20 .. 23), 3 for j 24 .. 27,
          // 4 for j 28 .. 31, tracking from j 32
          e = (j < 24) ? 2 : (j < 28) ? 3 : (j < 32) ? 4 : 5;
          if (step_of(integ_q()) == kp_in(e) && (u ? prev - int'(dut.acc_q) : int'(dut.acc_q) - prev) == ki_in(e) &&
              gear == ((j >= 31) ? 1'b1 : 1'b0))      // gear_o rises at the edge that enters gear 5
            per_gear[e]++;
          else begin
            ok = 1'b0;
            if (bad < 0) bad = j;
          end
        end
        check(ok && per_gear[2] == 24 && per_gear[3] == 4 && per_gear[4] == 4 && per_gear[5] == 28,
              $sformatf("from the boost: gear 2 through the run and 4 reversals (%0d edges), gears 3, 4 for 4 each (%0d, %0d), then tracking (%0d; first wrong edge %0d)",
                        per_gear[2], per_gear[3], per_gear[4], per_gear[5], bad));
        // within an acquisition gear with counts: both cleared, its own reversal counted
        gear0 = 10'd10; gear_flips = 8'd3; kp0 = 6'd63; kp1 = 6'd1; ki0 = '0; ki1 = '0;
        load(512);
        edge_with(0, 1, 1); edge_with(0, 1, 0); edge_with(0, 1, 0);      // gear 0, cnt 3, flips 1
        check(dut.gear_q == '0 && dut.cnt_q == 10'd3 && dut.flips_q == 8'd1,
              $sformatf("before the boost: gear 0, cnt 3, flips 1 (%0d, %0d, %0d)", dut.gear_q, dut.cnt_q, dut.flips_q));
        edge_with(0, 1, 1, 1'b0, 1'b1);                                   // a reversal
        check(dut.gear_q == 3'd2 && dut.cnt_q == 10'd1 && dut.flips_q == 8'd1 && step_of(512) == 15,
              $sformatf("a boost edge in gear 0: gear 2, cnt 1, flips 1 (its reversal), step 63 >> 2 = 15 (%0d, %0d, %0d, %0d)",
                        dut.gear_q, dut.cnt_q, dut.flips_q, step_of(512)));
        // a boost edge that shifts at once (gear0 1): gear 3 after it, the edge itself gear 2's
        gear0 = 10'd1;
        edge_with(0, 1, 1, 1'b0, 1'b1);
        check(dut.gear_q == 3'd3 && dut.cnt_q == '0 && step_of(512) == 15,
              $sformatf("gear0 1: the boost edge steps gear 2's 15 and shifts to gear 3 (gear %0d, step %0d)",
                        dut.gear_q, step_of(512)));
        // boost gear 5 and 7: a tracking edge; counts cleared
        gear0 = 10'd6; gear_flips = 8'd3;
        for (int k = 0; k < 2; k++) begin
          boost_gear = (k == 0) ? 3'd5 : 3'd7;
          load(512);
          edge_with(0, 1, 1); edge_with(0, 1, 0);
          edge_with(0, 1, 0, 1'b0, 1'b1);
          check(dut.gear_q == 3'd5 && gear == 1'b1 && step_of(512) == 1 && dut.cnt_q == 10'd1 && dut.flips_q == '0,
                $sformatf("boost gear %0d: the boost edge is a tracking edge, counts 1, 0 (gear %0d, step %0d, cnt %0d, flips %0d)",
                          boost_gear, dut.gear_q, step_of(512), dut.cnt_q, dut.flips_q));
        end
        // a schedule that starts in tracking (gear0 0): boost gear 2 is a tracking edge
        boost_gear = 3'd2; gear0 = 10'd0;
        load(512);
        edge_with(0, 1, 1, 1'b0, 1'b1);
        check(dut.gear_q == 3'd5 && step_of(512) == 1, "gear0 0: a boost edge is a tracking edge");
        // boost without run holds; regear and preset have priority
        gear0 = 10'd6;
        repeat (40) edge_with(0, 1, 1'(rnd(2)));
        prev = dut.acc_q; n = fine;
        edge_with(0, 0, 0, 1'b0, 1'b1);
        check(dut.acc_q == 18'(prev) && fine == 10'(n) && dut.gear_q == 3'd5, "boost with run 0: hold");
        edge_with(0, 1, 1, 1'b1, 1'b1);
        check(dut.gear_q == '0 && step_of(integ_q()) == 63, "regear and boost: the regear (gear 0, step 63)");
        fine_preset = 10'd300;
        edge_with(1, 1, 0, 1'b0, 1'b1);
        check(fine == 10'd300 && dut.gear_q == '0 && dut.cnt_q == '0 && !dut.valid_q,
              "boost with preset: the preset");
        dsm = 1'b1;
    end else if (name == "model_random") begin
        ref_reset();
        model_on = 1'b1;
        random_settings();
        edge_with(1, 0, 0);
        u = 1'b0; p_flip = 30;
        for (int i = 0; i < 30000; i++) begin
          if (i % 200 == 0) begin
            n = rnd(3);
            p_flip = (n == 0) ? 5 : (n == 1) ? 33 : 80;    // runs of about 20, 3 and alternating
          end
          if (rnd(100) < p_flip) u = !u;
          n = rnd(1000);
          if (n < 4) begin
            random_settings();
            edge_with(1, 1'(rnd(2)), u, 1'(rnd(2)), 1'(rnd(2)));   // preset (priority over run, regear, boost)
          end else if (n < 12) edge_with(0, 1, u, 1'b1, 1'(rnd(2)));   // regear (priority over boost)
          else if (n < 18) edge_with(0, 1, u, 1'b0, 1'b1);   // boost
          else if (n < 24) edge_with(0, 0, u, 1'(rnd(2)), 1'(rnd(2)));   // hold
          else begin
            if (n < 26) random_settings();               // settings changed with the loop closed
            edge_with(0, 1, u);
          end
        end
        check(compared == 30001 && mismatches == 0,
              $sformatf("GEARS 5, 3, 1: outputs and registers equal the header's equations at %0d edges (%0d differ)",
                        compared, mismatches));
        for (int m = 0; m < NM; m++) begin
          ok = 1'b1;
          for (int g = 0; g <= gears_of(m); g++) if (visits[m][g] < 20) ok = 1'b0;
          check(ok && by_count[m] >= 5 && by_flips[m] >= 5 && regears_acq[m] >= 3 && regears_trk[m] >= 3 &&
                (m == 2 || (boosts_acq[m] >= 3 && boosts_trk[m] >= 3)),
                $sformatf("GEARS %0d: every gear used (gear 0 %0d edges, tracking %0d), %0d ends by count, %0d by reversals, %0d regears with counts, %0d in tracking, %0d boosts with counts, %0d from tracking",
                          gears_of(m), visits[m][0], visits[m][gears_of(m)], by_count[m], by_flips[m],
                          regears_acq[m], regears_trk[m], boosts_acq[m], boosts_trk[m]));
        end
    end else if (name == "preset") begin
        kp0 = 6'd5; ki0 = 10'd100; gear0 = 10'd10;
        load(700);
        check(fine == 10'd700 && prop == 1'b1 && dut.acc_q == 18'(700 << 8) && dut.ds_q == '0,
              "preset: fine 700, prop 1, acc = 700 << 8, ds 0");
        edge_with(1, 1, 1);
        check(fine == 10'd700 && dut.acc_q == 18'(700 << 8), "preset has priority over run");
        edge_with(0, 0, 1);
        check(fine == 10'd700 && dut.acc_q == 18'(700 << 8), "neither preset nor run: hold");
        edge_with(0, 1, 1);
        check(fine == 10'd694 && prop == 1'b0 && integ_q() == 699,
              $sformatf("first loop edge: acc' = 700*256 - 100 -> integ 699 (%0d), fine 699 - 5 (%0d), prop 0",
                        integ_q(), fine));
        check(integ == 10'd699 && dut.acc_d == 18'(700 * 256 - 200),
              "integ_o is acc' >> 8 of the coming edge: 700*256 - 200 -> 699");
    end else begin
      $fatal(1, "dlf_tb: no case %s", name);
    end
    done();
  end
endmodule
