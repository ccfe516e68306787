// oscsampclk_cosim: the logic as ngspice's d_cosim runs it in Icarus inside the transistor loop.
//
// d_cosim passes one input vector and one output vector, bit by bit in port order, so every port
// here is one bit. The configuration that the register block will hold is taken from plusargs,
// which the loop bench writes from the codes it measured at its corner and its loop settings;
// every one must be given (there are no defaults here, so the settings stand in one place, the
// bench), and a missing one stops the simulation. Not synthesised: a bench wrapper around the
// synthesisable oscsampclk_ctrl.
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
  logic [3:0] cfg_kp0, cfg_kp1;
  logic [5:0] cfg_lock_run_max, cfg_lock_run_lol;
  logic [2:0] band;
  logic [7:0] fine;
  logic [1:0] rband;

  function automatic int arg(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "oscsampclk_cosim: plusarg +%s= is missing", name);
    return value;
  endfunction

  initial begin
    cfg_band         = 3'(arg("band"));
    cfg_fine         = 8'(arg("fine"));
    cfg_rband        = 2'(arg("rband"));
    cfg_lp           = 1'(arg("lp"));
    cfg_hold_cycles  = 8'(arg("hold"));
    cfg_kp0          = 4'(arg("kp0"));
    cfg_kp1          = 4'(arg("kp1"));
    cfg_ki0          = 8'(arg("ki0"));
    cfg_ki1          = 8'(arg("ki1"));
    cfg_gear0_cycles = 8'(arg("gear0"));
    cfg_lock_run_max = 6'(arg("run_max"));
    cfg_lock_run_lol = 6'(arg("run_lol"));
    cfg_lock_wander  = 8'(arg("wander"));
  end

  oscsampclk_ctrl dut (
    .clk, .rst_n, .sgn,
    .cfg_band, .cfg_fine, .cfg_rband, .cfg_lp, .cfg_hold_cycles, .cfg_kp0, .cfg_kp1, .cfg_ki0, .cfg_ki1,
    .cfg_gear0_cycles, .cfg_lock_run_max, .cfg_lock_run_lol, .cfg_lock_wander,
    .band, .fine, .prop, .rband, .lp, .en, .lock, .lol
  );

  assign {band2, band1, band0} = band;
  assign {fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0} = fine;
  assign {rband1, rband0} = rband;
endmodule
