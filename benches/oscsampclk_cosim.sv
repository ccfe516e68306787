// oscsampclk_cosim: the logic as ngspice's d_cosim runs it in Icarus inside the transistor loop.
//
// d_cosim passes one input vector and one output vector, bit by bit in port order, so every port
// here is one bit. The configuration that the register block will hold is taken from plusargs
// (the loop bench writes them from the codes it measured at its corner); an absent plusarg takes
// the default below. Not synthesised: a bench wrapper around the synthesisable oscsampclk_ctrl.
`timescale 1ps/1ps
module oscsampclk_cosim (
  input  logic clk, rst_n, sgn,
  output logic en, lp, rband0, rband1, band0, band1, band2,
  output logic fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7,
  output logic prop, lock, lol
);
  logic [2:0] cfg_band;
  logic [7:0] cfg_fine, cfg_hold_cycles, cfg_ki0, cfg_ki1, cfg_gear0_cycles, cfg_lock_wander;
  logic [1:0] cfg_rband;
  logic       cfg_lp;
  logic [3:0] cfg_kp0;
  logic [5:0] cfg_lock_run_max, cfg_lock_run_lol;
  logic [2:0] band;
  logic [7:0] fine;
  logic [1:0] rband;

  function automatic int arg(input string name, input int fallback);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    cfg_band         = 3'(arg("band", 3));
    cfg_fine         = 8'(arg("fine", 128));
    cfg_rband        = 2'(arg("rband", 1));
    cfg_lp           = 1'(arg("lp", 0));
    cfg_hold_cycles  = 8'(arg("hold", 2));
    cfg_kp0          = 4'(arg("kp0", 3));
    cfg_ki0          = 8'(arg("ki0", 2));
    cfg_ki1          = 8'(arg("ki1", 3));
    cfg_gear0_cycles = 8'(arg("gear0", 24));
    cfg_lock_run_max = 6'(arg("run_max", 40));
    cfg_lock_run_lol = 6'(arg("run_lol", 62));
    cfg_lock_wander  = 8'(arg("wander", 6));
  end

  oscsampclk_ctrl dut (
    .clk, .rst_n, .sgn,
    .cfg_band, .cfg_fine, .cfg_rband, .cfg_lp, .cfg_hold_cycles, .cfg_kp0, .cfg_ki0, .cfg_ki1,
    .cfg_gear0_cycles, .cfg_lock_run_max, .cfg_lock_run_lol, .cfg_lock_wander,
    .band, .fine, .prop, .rband, .lp, .en, .lock, .lol
  );

  assign {band2, band1, band0} = band;
  assign {fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0} = fine;
  assign {rband1, rband0} = rband;
endmodule
