// fb_watch: the feedback-edge check of the oscsampclk logic's watchdog: it tells a stopped DCO
// from a running one in a few reference cycles, in every state of the sequencer.
//
// Why the feedback edges and not the detector's decision: the band search reads frequency from
// sgn (rtl/startup_seq.sv: with a frequency error the detector says mostly one thing), so a DCO
// that is legitimately slow or fast in the search and early acquisition gives long runs of equal
// sgn, and a stopped one gives the same runs; no run length tells them apart before the search's
// own verdicts. The divider's output fb (cells/oscsampclk_analog.sp's port fb) gives an edge every
// N DCO cycles as long as the ring runs, whatever its frequency, so its absence is the stop itself.
//
// fb domain: a 2-bit Gray counter clocked by the rising edge of fb (00, 01, 11, 10, 00 ...), one
// bit changing an edge, so a sample taken in the middle of a change reads the old or the new code,
// never a third. Reference domain (the falling edge of clk, as every register of the logic): two
// flip-flops synchronise the code (s1, s2), a third (s3) holds the sample of the edge before;
// s2 != s3 says that fb rose at least once before the s1 sample of two edges earlier. While run_i
// (en, the bias on) is 0 everything below is held at its start (quiet 0, age 0, first 1).
// Steady state: quiet counts the edges in a row with no change; stop_o = quiet >= max(quiet_i, 4).
// Counted from the last fb rising edge (the first falling edge of clk after it is edge 1): s1
// takes the code at edge 1, s2 at 2, the change is seen at edge 3 (quiet 0), quiet reaches quiet_i
// at edge 3 + quiet_i, and the sequencer takes en to 0 at edge 4 + quiet_i (12 at the reset value
// 8; tests/cases/ctrl_tb.sv wdog_exact): a DCO is taken for stopped after max(quiet_i, 4)
// reference cycles in a row with no fb rising edge.
// Start allowance (from the falling edge of clk at which en rises, edge 0): the first fb rising
// edge must come within 2 * max(quiet_i, 4) reference cycles, 64 ns at the reset value 8
// (WDOG.wd_quiet, rtl/regs.sv). How: age holds quiet at 0 for edges 1 and 2 (their s2 != s3
// would tell of fb edges sampled at edge 0 or before, while the bias was off), so a change seen
// at edge m >= 3 is an fb rise sampled at edge m - 2 >= 1; and until the first change is seen
// (first = 1) the limit is doubled: quiet reaches 2 * quiet_i at edge 2 + 2 * quiet_i (18), so an
// fb rise sampled at edge 2 * quiet_i (16, 64 ns) or before keeps the DCO running and one after it
// is a stop (en to 0 at edge 3 + 2 * quiet_i, 19: tests/cases/ctrl_tb.sv wdog_start). An fb rise
// within a flip-flop's setup time of the edge may be sampled at the next, and en itself rises a
// clock-to-output delay after edge 0. On the real-number loop (tb/tb.sv wdog_start, N = 20, the
// register reset values, model parameters tt, ss, ff, seed 1, 2026-12-21) first fb rises 25.6 to
// 28.4 ns and 57.9 to 59.3 ns after en locked with no stop; with the DCO started 68 ns after en at
// every start (first fb rises 68.5 ns or later, or none before the stop) four stops, then FAIL.
// Why twice the steady limit: the first fb edge waits for the ring to start from the bias off and
// then for up to N = 20 DCO cycles of the divider at the FLL's slow start, which the steady limit
// (a running DCO's fb period, at most about 2 reference cycles) need not cover.
// The start-up bench's worst first fb edge after en rises, which the allowance must exceed twice
// over: 4.853 ns (ss 105 C; 3.569 to 4.853 ns over its seven points, N = 16, freq_det's hold and
// power-up precharge; benches/startup.py t_fb_ns, signoff sim, schematic, 2026-12-21), against
// the 64 ns allowed (its earlier runs on the slow FLL gave no ADC clock edge for 5 to 10 ns after
// power-up, then up to N slow DCO cycles before fb rises).
// History: quiet counted from edge 1 with the steady limit alone, so the first fb rise had to be
// sampled by edge quiet_i - 2 (24 ns at 8), against the quiet_i cycles (32 ns) this header then
// stated; tb/tb.sv wdog_start on that logic (Icarus, tt, seed 1, 2026-12-21) ended in four stops
// and wd_fail with the DCO started 24 ns after en (its first fb rise 26.6 ns after en), where this
// logic locks (first fb rise 25.6 to 28.4 ns at tt, ss, ff;
// docs/failures/watchdog-start-allowance.md).
// Aliasing: the sampled code stands still only when fb gives a multiple of 4 edges in every
// reference cycle, at 1 GHz and above; fb reaches at most about 600 MHz (7.2 GHz over N = 12), and
// the model parameters' fastest code (band 0, fine 0 at N = 12) gives 508 MHz at tt. The slowest:
// band 7 at fine 1023 over N = 20, 120 MHz at tt (8.3 ns, about 2 reference cycles between fb
// edges; 3 at the DCO model's start at 1.5 times its period), against quiet's reset value 8
// (rtl/regs.sv: WDOG.quiet): a running DCO is taken for stopped only below 250 MHz / 8 = 31 MHz of
// fb (625 MHz of DCO at N = 20). The real-number model starts at once (model/rnm/dco_rnm.sv;
// tb/tb.sv delays its start to place the first fb edge), and the transistor loop bench starts its
// ring from a static pattern with the bias on (benches/loop.py); the start from the bias off on
// transistors is the start-up bench's (benches/startup.py: the DCO and divider alone, no logic).
// Reset: rst_ni (asynchronous assert) clears the counter and the synchroniser; the counter's
// release is asynchronous to fb, which a Gray counter tolerates (its first edge may be lost).
`timescale 1ps/1ps
module fb_watch (
  input  logic       clk_i,     // reference; the falling edge is the active edge
  input  logic       rst_ni,
  input  logic       fb_i,      // the divider's output (fb domain)
  input  logic       run_i,     // the bias is on (en): count; 0 holds quiet at 0
  input  logic [3:0] quiet_i,   // edges with no fb edge that mean a stopped DCO (below 4 act as 4;
                                //   twice that from en's rise to the first fb edge)
  output logic       stop_o
);
  logic [1:0] gray_q;
  always_ff @(posedge fb_i or negedge rst_ni) begin
    if (!rst_ni) gray_q <= 2'b00;
    else         gray_q <= {gray_q[0], ~gray_q[1]};
  end

  logic [1:0] s1_q, s2_q, s3_q;
  logic [1:0] age_q;       // edges since run_i rose, saturating at 2
  logic       first_q;     // no fb edge seen yet since run_i rose: the start allowance applies
  logic [4:0] quiet_q, limit;
  logic [3:0] quiet_len;
  logic       seen;
  assign quiet_len = (quiet_i < 4'd4) ? 4'd4 : quiet_i;
  assign limit     = first_q ? {quiet_len, 1'b0} : {1'b0, quiet_len};
  // a change of the synchronised code, counted from the third edge after run_i rose: only the
  // samples taken after en rose (s1 at the first edge on) reach s2 != s3 from then
  assign seen      = (age_q == 2'd2) && (s2_q != s3_q);
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      s1_q    <= 2'b00;
      s2_q    <= 2'b00;
      s3_q    <= 2'b00;
      age_q   <= 2'd0;
      first_q <= 1'b1;
      quiet_q <= '0;
    end else begin
      s1_q <= gray_q;
      s2_q <= s1_q;
      s3_q <= s2_q;
      if (!run_i) begin
        age_q   <= 2'd0;
        first_q <= 1'b1;
        quiet_q <= '0;
      end else begin
        if (age_q != 2'd2) age_q <= age_q + 2'd1;
        if (seen) begin
          quiet_q <= '0;
          first_q <= 1'b0;
        end else if (age_q == 2'd2 && quiet_q != '1) begin
          quiet_q <= quiet_q + 5'd1;
        end
      end
    end
  end
  assign stop_o = run_i && (quiet_q >= limit);
endmodule
