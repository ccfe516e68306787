// lock_detect: lock and loss of lock from the bang-bang detector's run statistics and the
// integral code's wander.
//
// Locked, a bang-bang loop dithers: the detector's decision changes every few reference cycles
// and the integral code stays within a few LSBs. Over a window of WIN_CYCLES reference cycles
// this block records the longest run of equal decisions and the spread (max - min) of the
// integral code. A window whose longest run is at most run_max_i and whose spread is at most
// wander_i is a good window; lock_o rises at the end of the second good window in a row. While
// locked, a run of equal decisions longer than run_lol_i (the loop slewing, not dithering)
// clears lock_o and sets lol_o, which holds until reset or the next lock.
`timescale 1ps/1ps
module lock_detect #(
  parameter int FINE_W     = 8,
  parameter int WIN_CYCLES = 32,
  parameter int RUN_W      = 6
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              run_i,        // loop closed; low clears the statistics
  input  logic              up_i,         // retimed detector decision
  input  logic [FINE_W-1:0] integ_i,      // integral code
  input  logic [RUN_W-1:0]  run_max_i,    // longest run allowed in a good window
  input  logic [RUN_W-1:0]  run_lol_i,    // run that means loss of lock
  input  logic [FINE_W-1:0] wander_i,     // integral spread allowed in a good window
  output logic              lock_o,
  output logic              lol_o
);
  localparam int WIN_W = $clog2(WIN_CYCLES);

  logic [WIN_W-1:0]  win_cnt_q;
  logic [RUN_W-1:0]  run_q, run_max_seen_q;
  logic              last_q;
  logic [FINE_W-1:0] lo_q, hi_q;
  logic              good_q, lock_q, lol_q;
  logic [RUN_W-1:0]  run_now;
  logic              window_end, window_good;

  // length of the current run including this cycle's decision, saturating
  assign run_now     = (up_i == last_q) ? ((run_q == '1) ? run_q : run_q + 1'b1) : RUN_W'(1);
  assign window_end  = (win_cnt_q == WIN_W'(WIN_CYCLES - 1));
  assign window_good = ((run_now > run_max_seen_q ? run_now : run_max_seen_q) <= run_max_i) &&
                       (((integ_i > hi_q) ? integ_i : hi_q) - ((integ_i < lo_q) ? integ_i : lo_q) <= wander_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      win_cnt_q      <= '0;
      run_q          <= '0;
      run_max_seen_q <= '0;
      last_q         <= 1'b0;
      lo_q           <= '1;
      hi_q           <= '0;
      good_q         <= 1'b0;
      lock_q         <= 1'b0;
      lol_q          <= 1'b0;
    end else if (!run_i) begin
      win_cnt_q      <= '0;
      run_q          <= '0;
      run_max_seen_q <= '0;
      lo_q           <= '1;
      hi_q           <= '0;
      good_q         <= 1'b0;
      lock_q         <= 1'b0;
    end else begin
      last_q <= up_i;
      run_q  <= run_now;
      if (window_end) begin
        win_cnt_q      <= '0;
        run_max_seen_q <= '0;
        lo_q           <= '1;
        hi_q           <= '0;
        good_q         <= window_good;
        if (window_good && good_q) begin
          lock_q <= 1'b1;
          lol_q  <= 1'b0;
        end
      end else begin
        win_cnt_q      <= win_cnt_q + 1'b1;
        run_max_seen_q <= (run_now > run_max_seen_q) ? run_now : run_max_seen_q;
        lo_q           <= (integ_i < lo_q) ? integ_i : lo_q;
        hi_q           <= (integ_i > hi_q) ? integ_i : hi_q;
      end
      if (lock_q && run_now > run_lol_i) begin
        lock_q <= 1'b0;
        lol_q  <= 1'b1;
        good_q <= 1'b0;
      end
    end
  end

  assign lock_o = lock_q;
  assign lol_o  = lol_q;
endmodule
