// regs: register block of the oscsampclk logic.
//
// Port: synchronous to clk, on its FALLING edge like every register of the logic (the active edge;
// see oscsampclk_ctrl). A write takes effect at the falling edge at which reg_we_i is 1: the
// fields of reg_wdata_i at reg_addr_i are stored, the other bits of the word are ignored. A write
// to a read-only or unmapped address does nothing. reg_rdata_i is combinational from reg_addr_i
// and the stored fields (no read side effects); an unmapped address reads 0; unused bits read 0.
// Addresses are 5 bits, data 16 bits. Fields are held in separate registers (name_q below), so a
// bench may also load one by hierarchical assignment (benches/oscsampclk_cosim.sv does, at the
// release of the reset, before the first active edge).
//
// Register map (reset value = the design's setting)
//  addr name        bits    field          reset  meaning
//  0x00 CTRL        [0]     en             1      bias on (the sequencer starts from reset when 1)
//                   [1]     skip_search    0      1 = no band search: FLL settle, then the preset codes
//                   [2]     dsm_en         1      delta-sigma of the integral fraction (rtl/dlf.sv)
//                   [3]     noise_en       1      noise self-adjustment of lp once locked
//                   [4]     lp             0      bias mode until the noise search steps it (1 = low power)
//                   [6:5]   rband          1      ring range band (cells/ring4.sp)
//  0x01 NDIV        [4:0]   n              16     ratio N, 12..20 even (a write of any other value is
//                                                 ignored); drives nsel (oscsampclk_ctrl)
//  0x02 PRESET      [9:0]   fine_preset    512    preset fine code (search skipped)
//                   [12:10] band_preset    2      preset band (search skipped)
//  0x03 KP          [5:0]   kp0            48     gear-0 proportional step, fine LSB
//                   [13:8]  kp1            4      gear-1 proportional step, fine LSB
//  0x04 KI0         [9:0]   ki0            512    gear-0 integral step, 1/256 fine LSB
//  0x05 KI1         [9:0]   ki1            192    gear-1 integral step, 1/256 fine LSB
//  0x06 GEAR0       [9:0]   gear0          500    cycles in gear 0 at most
//  0x07 GEARFLIPS   [7:0]   gear_flips     16     reversals of the decision that end gear 0 earlier
//  0x08 SETTLE      [9:0]   settle         64     cycles of FLL settle after the bias comes on (0 = none)
//  0x09 HOLD        [7:0]   hold           2      cycles the preset codes are held before the loop
//                                                 closes (0 acts as 1)
//  0x0A SEARCH      [7:0]   srch_wait      64     band search: cycles a trial's codes settle (0 acts as 1)
//                   [15:8]  srch_win       64     band search: cycles whose decisions a trial counts
//                                                 (0 acts as 1)
//  0x0B SRCH_FINE   [9:0]   srch_fine      849    fine code of the choosing trial (mid-code plus half a
//                                                 band step: 337 LSB of 674)
//  0x0C SRCH_EDGE   [9:0]   srch_edge      32     fine margin of the end-band check (band 0 at this
//                                                 code, band 7 at 1023 minus it)
//  0x0D LOCK_RUN    [7:0]   run_max        12     longest run of one decision in a good window
//                   [15:8]  run_lol        32     a run longer than this while locked is a loss of lock
//  0x0E LOCK_BAL    [7:0]   balance        8      |ups - downs| allowed in a good window
//                   [15:8]  lol_balance    48     |ups - downs| in a window, locked, that is a loss of lock
//  0x0F LOCK_SPREAD [9:0]   wander         6      integral code spread (max - min) over the two good
//                                                 windows, fine LSB (8 steps of ki1: scale it with ki1)
//  0x10 LOCK_EDGE   [9:0]   lock_edge      16     the integral code must stay this far from 0 and 1023
//  0x11 LOCK_WIN    [7:0]   lock_win       128    cycles a lock window (values below 2 act as 2)
//  0x12 NOISE_SET   [8:0]   noise_set      64     setpoint of the noise count (of N_BASE = 256)
//  0x13 NOISE_CFG   [7:0]   noise_hys      8      hysteresis of the noise count
//                   [10:8]  noise_lag      0      lag of the compared decisions, 1..7; 0 = the
//                                                 window's mean run length (rtl/noise_adjust.sv)
//  0x14 STATUS      (read only) [0] lock [1] lol [2] cal_fail [3] lp [4] gear [7:5] state
//                               (rtl/startup_seq.sv) [10:8] band [11] prop
//  0x15 FINE        (read only) [9:0] fine code at the output
//  0x16 INTEG       (read only) [9:0] integral code (acc >> FRAC_W, rtl/dlf.sv)
//  0x17 NOISE_CNT   (read only) [8:0] noise count of the last complete window, [14:12] its lag
// The tracking gains are the transistor loop's (benches/loop.py LOGIC) in the 10-bit fine code,
// whose LSB is about a quarter of the 8-bit code's (0.7 MHz against 2.84 MHz at 4 GHz): kp1 1 -> 4,
// ki 12/64 -> 192/256 LSB. Gear 0 is stronger than LOGIC's (which would be kp0 12, ki0 192 and
// 10 cycles here): after the band search the loop starts from mid-code, up to 400 LSB and any phase
// in (-T_ref, T_ref) from lock. The per-cycle model of tests/cases/loop_model.svh over the 19
// targets of tests/cases/ctrl_tb.sv's search_sweep that lie in range took at most 2560 cycles
// from the loop's closing to the lock flag (mean 1448) with kp0 12, ki0 192, gear0 10,
// gear_flips 4, and at most 640 (mean 519) with kp0 48, ki0 512, gear0 500, gear_flips 16; with
// the fine and prop gains 0.8 and 1.25 times as large, at most 768 and 640. Not tried on
// transistors.
// The lock window: with ki1 = 192/256 LSB a window of W cycles spans up to 0.75 W LSB, so the
// spread is judged over the two good windows (256 cycles) against 6 LSB. A throw-away per-cycle
// model of the loop (ki 192/256 and kp 4 throughout, 0.7 ps a cycle per fine LSB, 0.4 ps for prop,
// the FLL as a lag of 1.3 cycles) was run with these lock settings: on 2000000 seeded
// random decisions it claimed lock in 6e-5 of the window pairs; locked with 0, 0.5, 1.0 and 1.5 ps
// rms of phase noise a cycle it claimed lock in every pair, at 2 ps in 0.8 of them; 64-cycle windows
// claimed random decisions in 2e-4 to 2e-3 of the pairs.
// The noise setpoint: by eq. (48) of Jang et al. (rtl/noise_adjust.sv), N_CNT = 56, 64 and 72 of
// 256 stand for sigma_PLL,C = 0.64, 0.74 and 0.86 times K_P T_REF C_u / C_SW, the phase step of one
// decision (kp1 = 4 LSB with prop: about 3.2 ps at 4 GHz): 2.1, 2.4 and 2.8 ps. The real-number
// loop of tb/tb.sv counted 48 with the DCO's noise removed (lag 0 picked the run length) and 55
// with it five times as large, so these thresholds are a starting point to be set from the model.
// The band search's trial: a phase-frequency detector keeps the sign of the phase error through
// its cycle slips, so after a trial the next one starts from any phase in (-T_ref, T_ref) and its
// decisions turn to the new frequency error eps only after up to 1/eps cycles: with 64 cycles of
// wait and 64 counted the majority is right for |eps| > 1/96 (1.0 %, 60 fine LSB); nearer than
// that to a trial's code either verdict leaves the target inside the chosen band with 114 LSB to
// spare (337 + 60 of 511 from mid-code).
`timescale 1ps/1ps
module regs #(
  parameter int FINE_W = 10,
  parameter int BAND_W = 3
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              we_i,
  input  logic [4:0]        addr_i,
  input  logic [15:0]       wdata_i,
  output logic [15:0]       rdata_o,
  // settings
  output logic              en_o,
  output logic              skip_search_o,
  output logic              dsm_en_o,
  output logic              noise_en_o,
  output logic              lp_o,
  output logic [1:0]        rband_o,
  output logic [4:0]        n_o,
  output logic [FINE_W-1:0] fine_preset_o,
  output logic [BAND_W-1:0] band_preset_o,
  output logic [5:0]        kp0_o,
  output logic [5:0]        kp1_o,
  output logic [9:0]        ki0_o,
  output logic [9:0]        ki1_o,
  output logic [9:0]        gear0_o,
  output logic [7:0]        gear_flips_o,
  output logic [9:0]        settle_o,
  output logic [7:0]        hold_o,
  output logic [7:0]        srch_wait_o,
  output logic [7:0]        srch_win_o,
  output logic [FINE_W-1:0] srch_fine_o,
  output logic [FINE_W-1:0] srch_edge_o,
  output logic [7:0]        run_max_o,
  output logic [7:0]        run_lol_o,
  output logic [7:0]        balance_o,
  output logic [7:0]        lol_balance_o,
  output logic [FINE_W-1:0] wander_o,
  output logic [FINE_W-1:0] lock_edge_o,
  output logic [7:0]        lock_win_o,
  output logic [8:0]        noise_set_o,
  output logic [7:0]        noise_hys_o,
  output logic [2:0]        noise_lag_o,
  // status
  input  logic              lock_i,
  input  logic              lol_i,
  input  logic              cal_fail_i,
  input  logic              lp_i,
  input  logic              gear_i,
  input  logic [2:0]        state_i,
  input  logic [BAND_W-1:0] band_i,
  input  logic              prop_i,
  input  logic [FINE_W-1:0] fine_i,
  input  logic [FINE_W-1:0] integ_i,
  input  logic [8:0]        noise_cnt_i,
  input  logic [2:0]        noise_lag_i
);
  localparam logic [4:0] A_CTRL = 5'h00, A_NDIV = 5'h01, A_PRESET = 5'h02, A_KP = 5'h03,
                         A_KI0 = 5'h04, A_KI1 = 5'h05, A_GEAR0 = 5'h06, A_GEARFLIPS = 5'h07,
                         A_SETTLE = 5'h08, A_HOLD = 5'h09, A_SEARCH = 5'h0A, A_SRCH_FINE = 5'h0B,
                         A_SRCH_EDGE = 5'h0C, A_LOCK_RUN = 5'h0D, A_LOCK_BAL = 5'h0E,
                         A_LOCK_SPREAD = 5'h0F, A_LOCK_EDGE = 5'h10, A_LOCK_WIN = 5'h11,
                         A_NOISE_SET = 5'h12, A_NOISE_CFG = 5'h13, A_STATUS = 5'h14,
                         A_FINE = 5'h15, A_INTEG = 5'h16, A_NOISE_CNT = 5'h17;

  logic              en_q, skip_search_q, dsm_en_q, noise_en_q, lp_q;
  logic [1:0]        rband_q;
  logic [4:0]        n_q;
  logic [FINE_W-1:0] fine_preset_q;
  logic [BAND_W-1:0] band_preset_q;
  logic [5:0]        kp0_q, kp1_q;
  logic [9:0]        ki0_q, ki1_q, gear0_q, settle_q;
  logic [7:0]        gear_flips_q, hold_q, srch_wait_q, srch_win_q;
  logic [FINE_W-1:0] srch_fine_q, srch_edge_q, wander_q, lock_edge_q;
  logic [7:0]        run_max_q, run_lol_q, balance_q, lol_balance_q, lock_win_q, noise_hys_q;
  logic [8:0]        noise_set_q;
  logic [2:0]        noise_lag_q;
  logic              n_ok;

  // N: 12..20, even
  assign n_ok = (wdata_i[4:0] >= 5'd12) && (wdata_i[4:0] <= 5'd20) && !wdata_i[0];

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      en_q          <= 1'b1;
      skip_search_q <= 1'b0;
      dsm_en_q      <= 1'b1;
      noise_en_q    <= 1'b1;
      lp_q          <= 1'b0;
      rband_q       <= 2'd1;
      n_q           <= 5'd16;
      fine_preset_q <= FINE_W'(512);
      band_preset_q <= BAND_W'(2);
      kp0_q         <= 6'd48;
      kp1_q         <= 6'd4;
      ki0_q         <= 10'd512;
      ki1_q         <= 10'd192;
      gear0_q       <= 10'd500;
      gear_flips_q  <= 8'd16;
      settle_q      <= 10'd64;
      hold_q        <= 8'd2;
      srch_wait_q   <= 8'd64;
      srch_win_q    <= 8'd64;
      srch_fine_q   <= FINE_W'(849);
      srch_edge_q   <= FINE_W'(32);
      run_max_q     <= 8'd12;
      run_lol_q     <= 8'd32;
      balance_q     <= 8'd8;
      lol_balance_q <= 8'd48;
      wander_q      <= FINE_W'(6);
      lock_edge_q   <= FINE_W'(16);
      lock_win_q    <= 8'd128;
      noise_set_q   <= 9'd64;
      noise_hys_q   <= 8'd8;
      noise_lag_q   <= 3'd0;
    end else if (we_i) begin
      case (addr_i)
        A_CTRL: begin
          en_q          <= wdata_i[0];
          skip_search_q <= wdata_i[1];
          dsm_en_q      <= wdata_i[2];
          noise_en_q    <= wdata_i[3];
          lp_q          <= wdata_i[4];
          rband_q       <= wdata_i[6:5];
        end
        A_NDIV:        if (n_ok) n_q <= wdata_i[4:0];
        A_PRESET: begin
          fine_preset_q <= wdata_i[FINE_W-1:0];
          band_preset_q <= wdata_i[FINE_W +: BAND_W];
        end
        A_KP: begin
          kp0_q <= wdata_i[5:0];
          kp1_q <= wdata_i[13:8];
        end
        A_KI0:         ki0_q        <= wdata_i[9:0];
        A_KI1:         ki1_q        <= wdata_i[9:0];
        A_GEAR0:       gear0_q      <= wdata_i[9:0];
        A_GEARFLIPS:   gear_flips_q <= wdata_i[7:0];
        A_SETTLE:      settle_q     <= wdata_i[9:0];
        A_HOLD:        hold_q       <= wdata_i[7:0];
        A_SEARCH: begin
          srch_wait_q <= wdata_i[7:0];
          srch_win_q  <= wdata_i[15:8];
        end
        A_SRCH_FINE:   srch_fine_q  <= wdata_i[FINE_W-1:0];
        A_SRCH_EDGE:   srch_edge_q  <= wdata_i[FINE_W-1:0];
        A_LOCK_RUN: begin
          run_max_q <= wdata_i[7:0];
          run_lol_q <= wdata_i[15:8];
        end
        A_LOCK_BAL: begin
          balance_q     <= wdata_i[7:0];
          lol_balance_q <= wdata_i[15:8];
        end
        A_LOCK_SPREAD: wander_q     <= wdata_i[FINE_W-1:0];
        A_LOCK_EDGE:   lock_edge_q  <= wdata_i[FINE_W-1:0];
        A_LOCK_WIN:    lock_win_q   <= wdata_i[7:0];
        A_NOISE_SET:   noise_set_q  <= wdata_i[8:0];
        A_NOISE_CFG: begin
          noise_hys_q <= wdata_i[7:0];
          noise_lag_q <= wdata_i[10:8];
        end
        default: ;   // read-only and unmapped addresses
      endcase
    end
  end

  always_comb begin
    rdata_o = '0;
    case (addr_i)
      A_CTRL:        rdata_o[6:0] = {rband_q, lp_q, noise_en_q, dsm_en_q, skip_search_q, en_q};
      A_NDIV:        rdata_o[4:0] = n_q;
      A_PRESET:      rdata_o[FINE_W+BAND_W-1:0] = {band_preset_q, fine_preset_q};
      A_KP:          rdata_o = {2'b00, kp1_q, 2'b00, kp0_q};
      A_KI0:         rdata_o[9:0] = ki0_q;
      A_KI1:         rdata_o[9:0] = ki1_q;
      A_GEAR0:       rdata_o[9:0] = gear0_q;
      A_GEARFLIPS:   rdata_o[7:0] = gear_flips_q;
      A_SETTLE:      rdata_o[9:0] = settle_q;
      A_HOLD:        rdata_o[7:0] = hold_q;
      A_SEARCH:      rdata_o = {srch_win_q, srch_wait_q};
      A_SRCH_FINE:   rdata_o[FINE_W-1:0] = srch_fine_q;
      A_SRCH_EDGE:   rdata_o[FINE_W-1:0] = srch_edge_q;
      A_LOCK_RUN:    rdata_o = {run_lol_q, run_max_q};
      A_LOCK_BAL:    rdata_o = {lol_balance_q, balance_q};
      A_LOCK_SPREAD: rdata_o[FINE_W-1:0] = wander_q;
      A_LOCK_EDGE:   rdata_o[FINE_W-1:0] = lock_edge_q;
      A_LOCK_WIN:    rdata_o[7:0] = lock_win_q;
      A_NOISE_SET:   rdata_o[8:0] = noise_set_q;
      A_NOISE_CFG:   rdata_o[10:0] = {noise_lag_q, noise_hys_q};
      A_STATUS:      rdata_o[11:0] = {prop_i, band_i, state_i, gear_i, lp_i, cal_fail_i, lol_i, lock_i};
      A_FINE:        rdata_o[FINE_W-1:0] = fine_i;
      A_INTEG:       rdata_o[FINE_W-1:0] = integ_i;
      A_NOISE_CNT:   rdata_o[14:0] = {noise_lag_i, 3'b000, noise_cnt_i};
      default:       rdata_o = '0;
    endcase
  end

  assign en_o          = en_q;
  assign skip_search_o = skip_search_q;
  assign dsm_en_o      = dsm_en_q;
  assign noise_en_o    = noise_en_q;
  assign lp_o          = lp_q;
  assign rband_o       = rband_q;
  assign n_o           = n_q;
  assign fine_preset_o = fine_preset_q;
  assign band_preset_o = band_preset_q;
  assign kp0_o         = kp0_q;
  assign kp1_o         = kp1_q;
  assign ki0_o         = ki0_q;
  assign ki1_o         = ki1_q;
  assign gear0_o       = gear0_q;
  assign gear_flips_o  = gear_flips_q;
  assign settle_o      = settle_q;
  assign hold_o        = hold_q;
  assign srch_wait_o   = srch_wait_q;
  assign srch_win_o    = srch_win_q;
  assign srch_fine_o   = srch_fine_q;
  assign srch_edge_o   = srch_edge_q;
  assign run_max_o     = run_max_q;
  assign run_lol_o     = run_lol_q;
  assign balance_o     = balance_q;
  assign lol_balance_o = lol_balance_q;
  assign wander_o      = wander_q;
  assign lock_edge_o   = lock_edge_q;
  assign lock_win_o    = lock_win_q;
  assign noise_set_o   = noise_set_q;
  assign noise_hys_o   = noise_hys_q;
  assign noise_lag_o   = noise_lag_q;
endmodule
