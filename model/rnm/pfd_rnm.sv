// pfd_rnm: real-number model of the flip-flop bang-bang phase-frequency detector (cells/bbpfd.sp),
// for the logic's bench.
//
// As the cell: two edge flip-flops, one armed for the reference's rising edge and one for the
// feedback's, are reset together RESET_PS after the later of the pair (the cell's reset pulse:
// 58 ps at tt); an edge that comes while its flip-flop is already set, or during the reset, is
// not seen (the tri-state detector's pairing, which also makes it frequency-detecting: a slow
// feedback pairs late and reads as lagging cycle after cycle).
// Decision of a pair, with d = t_fb - t_ref (ps):
//   sgn = 1 (feedback lags: speed up)  when d > pfd_offset_ps + pfd_meta_ps
//   sgn = 0                            when d < pfd_offset_ps - pfd_meta_ps
//   random (a seeded fair draw)        within +- pfd_meta_ps of the offset: the metastability window
// sgn changes DECIDE_PS after the moment the decision is settled: the later edge of the pair, or
// earlier, once the first edge has waited long enough that the other can no longer fall inside
// the window (the cell's mutex decides at the first request; for the small errors of a locked
// loop both moments are the later edge). sgn holds until the next decision.
// Seed: plusarg +seed=N (required), offset by 7919 so the detector's draws differ from the DCO's.
// Checks: d outside [-D_MAX_PS, D_MAX_PS] stops the simulation; an unknown ref or fb edge too.
// Readable by a bench: phase_ps (d of the last pair), pairs (pairs decided since time 0).
`timescale 1ps/1fs
module pfd_rnm #(
  parameter real DECIDE_PS = 40.0,      // the cell decides 20-85 ps after the first edge (tt to ss)
  parameter real RESET_PS  = 58.0,      // the cell's reset pulse at tt
  parameter real D_MAX_PS  = 100000.0   // 25 reference periods
) (
  input  logic ref_i,
  input  logic fb_i,
  output logic sgn_o
);
  import rnm_pkg::*;

  real    offset_ps, meta_ps;
  real    t_ref, t_fb;
  real    phase_ps = 0.0;
  bit     got_ref = 1'b0, got_fb = 1'b0, busy = 1'b0, decided = 1'b0;
  longint pairs = 0;
  longint pair_id = 0;
  int     seed;

  initial begin
    offset_ps = real_in("pfd_offset_ps", -100.0, 100.0);
    meta_ps   = real_in("pfd_meta_ps", 0.0, 100.0);
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "pfd_rnm: plusarg +seed=N is missing");
    seed = seed + 7919;
    sgn_o = 1'b0;
  end

  function automatic bit draw(real d);
    if (d > offset_ps + meta_ps) return 1'b1;
    if (d < offset_ps - meta_ps) return 1'b0;
    return $dist_uniform(seed, 0, 999) < 500;
  endfunction

  // the second edge of a pair: decide (unless settled already), then reset after RESET_PS
  task automatic pair_done();
    longint id;
    phase_ps = check("pfd_rnm.phase_ps", t_fb - t_ref, -D_MAX_PS, D_MAX_PS);
    if (!decided) sgn_o <= #(DECIDE_PS) draw(phase_ps);
    decided = 1'b1;
    pairs++;
    busy = 1'b1;
    id = pair_id;
    #(RESET_PS);
    if (id == pair_id) begin
      got_ref = 1'b0; got_fb = 1'b0; busy = 1'b0; decided = 1'b0;
      pair_id++;
    end
  endtask

  // the first edge of a pair: the decision settles once the window has passed without the other
  task automatic wait_settle(real wait_ps, bit value, bit first_is_ref);
    longint id;
    id = pair_id;
    if (wait_ps > 0.0) #(wait_ps);
    if (id == pair_id && !decided && (first_is_ref ? !got_fb : !got_ref)) begin
      decided = 1'b1;
      sgn_o <= #(DECIDE_PS) value;
    end
  endtask

  always @(ref_i) begin
    if ($isunknown(ref_i)) $fatal(1, "pfd_rnm: ref unknown at %0t", $realtime);
    if (ref_i && !busy && !got_ref) begin
      got_ref = 1'b1;
      t_ref = $realtime;
      if (got_fb) pair_done();
      else wait_settle(offset_ps + meta_ps, 1'b1, 1'b1);   // fb later than this: sgn = 1
    end
  end

  always @(fb_i) begin
    if ($isunknown(fb_i)) $fatal(1, "pfd_rnm: fb unknown at %0t", $realtime);
    if (fb_i && !busy && !got_fb) begin
      got_fb = 1'b1;
      t_fb = $realtime;
      if (got_ref) pair_done();
      else wait_settle(meta_ps - offset_ps, 1'b0, 1'b0);   // ref later than this: sgn = 0
    end
  end
endmodule
