// lock_time: time to phase lock from the preset band, N = 12, 14, 16, 18, 20, with the real logic
// (dut = oscsampclk_ctrl) closed around the real-number models (model/rnm), for the model bench.
//
// Run (from the project's root):
//   iverilog -g2012 -o lock_time.vvp model/rnm/rnm_pkg.sv model/rnm/dco_rnm.sv \
//       model/rnm/div_rnm.sv model/rnm/pfd_rnm.sv rtl/*.sv tb/lock_time.sv
//   vvp -n lock_time.vvp +params=model/params/tt.txt +seed=1
// Plusargs: +params=FILE (the corner's model parameters, required), +seed=N (required).
// Prints, for each N, an information line `lock_time: ...` and
//   lock_time_ns N=<N> <value>
// then `lock_us = <worst of the five>`. Exits non-zero (no lock_us line) when a ratio does not
// lock within LIMIT_PS, after printing `lock_time_ns N=<N> not_locked` for it.
//
// Each ratio: reset (rst_n low 3 reference cycles), then through the register port: bias off,
// NDIV = N, PRESET = the band and fine 512 (mid-code), CTRL = bias on, search skipped, noise
// self-adjustment off, lp = 0 (low-noise mode), the other settings at their reset values. The
// preset band is the one the parameter file's table says holds the target N x 250 MHz: of the
// bands whose fine range holds it, the one whose code for it (prop at 1/2) is nearest mid-code.
// The codes are preset at that band and fine mid-code (not at the target's code), so the
// loop pulls the fine code in from up to half the fine range.
// Time zero is the active edge that samples the write of bias on (the sequencer's FLL settle,
// SETTLE = 64 cycles, and the preset hold are inside the figure). Lock time: the later of the
// lock flag's last rise and the start of the last stretch in which the phase error at the
// detector stays within +-WINDOW_PS of the detector's offset, both taken at the end of a held
// window of HOLD_PS in which lock stays claimed and the phase stays in the window.
`timescale 1ps/1fs
module lock_time;
  import rnm_pkg::*;

  localparam real WINDOW_PS = 25.0;     // the transistor loop bench's lock window
  localparam real HOLD_PS   = 1.0e6;    // held window: 250 reference cycles
  localparam real LIMIT_PS  = 20.0e6;   // five times the specification's 4 us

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

  oscsampclk_ctrl dut (
    .clk(ref_clk), .rst_n, .sgn, .fb, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .fine, .prop, .upd, .rband, .lp, .en, .lock, .lol, .cal_fail, .nsel
  );
  dco_rnm u_dco (.en, .lp, .band, .fine, .prop, .upd, .rband, .latch(1'b0), .clk_o(dco_clk));
  div_rnm u_div (.clk_i(dco_clk), .nsel, .fb_o(fb));
  pfd_rnm u_pfd (.ref_i(ref_clk), .fb_i(fb), .sgn_o(sgn));

  // the 250 MHz reference, edges at absolute times
  initial begin
    longint k;
    real t;
    k = 0;
    forever begin
      t = 1000.0 + k * TREF_PS;
      #(t - $realtime) ref_clk = 1'b1;
      #(t + 0.5 * TREF_PS - $realtime) ref_clk = 1'b0;
      k++;
    end
  end

  // register write (map: rtl/regs.sv): one falling edge samples reg_we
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

  localparam int A_CTRL = 'h00, A_NDIV = 'h01, A_PRESET = 'h02;
  localparam int C_EN = 1, C_SKIP = 2, C_DSM = 4, C_RBAND1 = 32;

  // the band nearest to holding N's period at mid-code in mode 0, and its code there
  task automatic preset_band(int n, output int best, output real code);
    real c, t0, tf, tp;
    best = -1;
    code = 0.0;
    tp = real_in("tprop_ps_lp0", 0.0, 1.0);
    for (int b = 0; b < 8; b++) begin
      t0 = real_in($sformatf("t0_ps_lp0_band%0d", b), 100.0, 1000.0);
      tf = real_in($sformatf("tfine_ps_lp0_band%0d", b), 0.001, 1.0);
      c = (TREF_PS / n - t0 - 0.5 * tp) / tf;
      if (c >= 0.0 && c <= 1023.0 && (best < 0 || (c - 512.0) ** 2 < (code - 512.0) ** 2)) begin
        best = b;
        code = c;
      end
    end
  endtask

  real worst_ns = 0.0;
  bit  all_locked = 1'b1;

  task automatic one(int n);
    int  b;
    real code, t0, t_flag, t_in, t_end, dev, offset_ps, t_ns;
    bit  done;
    offset_ps = real_in("pfd_offset_ps", -100.0, 100.0);
    preset_band(n, b, code);
    if (b < 0) $fatal(1, "lock_time: no band of the table holds N = %0d", n);
    // reset
    @(posedge ref_clk);
    #(1000.0) rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #(1000.0) rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    reg_write(A_CTRL, C_DSM | C_RBAND1);
    reg_write(A_NDIV, n);
    reg_write(A_PRESET, (b << 10) | 512);
    reg_write(A_CTRL, C_EN | C_SKIP | C_DSM | C_RBAND1);
    t0 = $realtime - 100.0 - 0.5 * TREF_PS;   // the falling edge that sampled the write
    // follow the run: a lock claim and the phase in the window, both held for HOLD_PS
    t_flag = -1.0;
    t_in = -1.0;
    done = 1'b0;
    while (!done && $realtime - t0 < LIMIT_PS) begin
      @(negedge ref_clk);
      dev = u_pfd.phase_ps - offset_ps;
      if (dev < 0.0) dev = -dev;
      if (dev > WINDOW_PS) t_in = -1.0;
      else if (t_in < 0.0) t_in = $realtime;
      if (lock !== 1'b1) t_flag = -1.0;
      else if (t_flag < 0.0) t_flag = $realtime;
      if (t_flag >= 0.0 && t_in >= 0.0) begin
        t_end = (t_flag > t_in) ? t_flag : t_in;
        if ($realtime - t_end >= HOLD_PS) done = 1'b1;
      end
    end
    if (!done) begin
      $display("lock_time: N=%0d band %0d (target code %0.1f): no lock held within %0.1f us (lock=%b cal_fail=%b)",
               n, b, code, LIMIT_PS * 1e-6, lock, cal_fail);
      $display("lock_time_ns N=%0d not_locked", n);
      all_locked = 1'b0;
      return;
    end
    t_ns = (((t_flag > t_in) ? t_flag : t_in) - t0) * 1e-3;
    $display("lock_time: N=%0d band %0d (target code %0.1f): flag at %0.1f ns, phase in the window from %0.1f ns",
             n, b, code, (t_flag - t0) * 1e-3, (t_in - t0) * 1e-3);
    $display("lock_time_ns N=%0d %0.1f", n, t_ns);
    if (t_ns > worst_ns) worst_ns = t_ns;
  endtask

  initial begin
    one(12);
    one(14);
    one(16);
    one(18);
    one(20);
    if (!all_locked) $fatal(1, "lock_time: a ratio did not lock within %0.1f us", LIMIT_PS * 1e-6);
    $display("lock_us = %0.4f", worst_ns * 1e-3);
    $finish;
  end
endmodule
