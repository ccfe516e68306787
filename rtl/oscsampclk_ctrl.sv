// oscsampclk_ctrl: the logic of the oscsampclk PLL, clocked by the 250 MHz reference.
//
// What this level holds now: the retiming of the bang-bang detector's decision, the preset of the
// codes, the gear-shifting digital loop filter (dlf) and the lock detector (lock_detect). The
// start-up sequencer with band search, the register block and the noise self-adjustment are not
// built yet; until they are, the preset codes, gains and lock window are inputs (cfg_*), and the
// bias mode lp follows cfg_lp.
//
// Timing: sgn is sampled on the falling edge of clk, half a reference cycle after the rising
// edges compared by the detector, where it is settled for any phase error under 2 ns; the loop
// filter acts on the next rising edge. After reset the codes hold their presets for
// cfg_hold_cycles reference cycles (the DCO and its FLL settle), then the loop closes.
`timescale 1ps/1ps
module oscsampclk_ctrl #(
  parameter int BAND_W  = 3,
  parameter int FINE_W  = 8,
  parameter int RBAND_W = 2
) (
  input  logic               clk,            // reference, 250 MHz
  input  logic               rst_n,
  input  logic               sgn,            // bang-bang detector: 1 = feedback lags
  input  logic [BAND_W-1:0]  cfg_band,       // preset band (Csw MSBs)
  input  logic [FINE_W-1:0]  cfg_fine,       // preset fine code
  input  logic [RBAND_W-1:0] cfg_rband,      // ring range band
  input  logic               cfg_lp,         // 1 = low-power bias mode
  input  logic [7:0]         cfg_hold_cycles,
  input  logic [3:0]         cfg_kp0,        // gear-0 proportional step, fine LSBs
  input  logic [3:0]         cfg_kp1,        // gear-1 proportional step, fine LSBs
  input  logic [7:0]         cfg_ki0,        // gear-0 integral step, 1/64 fine LSB
  input  logic [7:0]         cfg_ki1,        // gear-1 integral step, 1/64 fine LSB
  input  logic [7:0]         cfg_gear0_cycles,
  input  logic [5:0]         cfg_lock_run_max,
  input  logic [5:0]         cfg_lock_run_lol,
  input  logic [FINE_W-1:0]  cfg_lock_wander,
  output logic [BAND_W-1:0]  band,
  output logic [FINE_W-1:0]  fine,
  output logic               prop,
  output logic [RBAND_W-1:0] rband,
  output logic               lp,
  output logic               en,
  output logic               lock,
  output logic               lol
);
  logic              sgn_q;                 // retimed on the falling edge
  logic [7:0]        hold_q;
  logic              preset_q, run_q;
  logic [FINE_W-1:0] integ;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sgn_q <= 1'b0;
    else        sgn_q <= sgn;
  end

  // preset, then close the loop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_q   <= '0;
      preset_q <= 1'b1;
      run_q    <= 1'b0;
    end else if (preset_q) begin
      if (hold_q >= cfg_hold_cycles) begin
        preset_q <= 1'b0;
        run_q    <= 1'b1;
      end else begin
        hold_q <= hold_q + 1'b1;
      end
    end
  end

  dlf #(.FINE_W(FINE_W)) u_dlf (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .preset_i      (preset_q),
    .run_i         (run_q),
    .up_i          (sgn_q),
    .fine_preset_i (cfg_fine),
    .kp0_i         (cfg_kp0),
    .kp1_i         (cfg_kp1),
    .ki0_i         (cfg_ki0),
    .ki1_i         (cfg_ki1),
    .gear0_cycles_i(cfg_gear0_cycles),
    .fine_o        (fine),
    .prop_o        (prop),
    .integ_o       (integ),
    /* verilator lint_off PINCONNECTEMPTY */
    .gear_o        ()
    /* verilator lint_on PINCONNECTEMPTY */
  );

  lock_detect #(.FINE_W(FINE_W)) u_lock (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .run_i     (run_q),
    .up_i      (sgn_q),
    .integ_i   (integ),
    .run_max_i (cfg_lock_run_max),
    .run_lol_i (cfg_lock_run_lol),
    .wander_i  (cfg_lock_wander),
    .lock_o    (lock),
    .lol_o     (lol)
  );

  assign band  = cfg_band;
  assign rband = cfg_rband;
  assign lp    = cfg_lp;
  assign en    = 1'b1;
endmodule
