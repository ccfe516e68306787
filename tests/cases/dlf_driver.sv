// dlf_driver: drives rtl/dlf.sv with one sgn sequence and prints every output code, for the
// bit-true comparison with model/loop.py's Dlf (tests/test_model.py). A test input of the project
// (hand-written): not synthesised, not part of the IP.
// DELAY (a parameter) = 1 wires the filter as rtl/oscsampclk_ctrl.sv does: the integral and the
// gears take the decision of the edge before (a register that samples up at every falling edge,
// the preset's too), the last mux the edge's own.
// Plusargs (all required): +seq=FILE (one edge a line, $readmemb of two bits: BOOST UP, so a
// line 0 or 1 is a decision alone and 10 or 11 a decision with boost_i = 1 at that edge), +n=COUNT,
// +preset=CODE +kp0= +kp1= +ki0= +ki1= +gear0= +flips= +dsm= +bgear= (boost_gear_i).
// After reset it presets for two falling edges, then closes the loop for COUNT edges; after each
// active edge it prints `code FINE PROP INTEG GEAR` (decimal): fine, prop and gear read just after
// the edge, integ (integ_o, combinational: acc' >> FRAC_W of the update the edge takes) just before.
`timescale 1ps/1ps
module dlf_driver #(
  parameter int GEARS = 5,    // rtl/dlf.sv's acquisition gears (iverilog -P dlf_driver.GEARS=...)
  parameter int DELAY = 1     // 1: up_i is up registered at every falling edge (reset 0), as
                              // rtl/oscsampclk_ctrl.sv's sgn_q; 0: up_i = up_now_i = up
);
  logic clk = 1'b1, rst_n = 1'b0, preset = 1'b1, run = 1'b0, up = 1'b0, up_q = 1'b0, up_int;
  logic [9:0] fine_preset, fine, integ, integ_pre;
  logic [5:0] kp0, kp1;
  logic [9:0] ki0, ki1, gear0;
  logic [7:0] flips;
  logic dsm, prop, gear, boost = 1'b0;
  logic [2:0] bgear;
  logic [1:0] seq [0:65535];
  int n, v;

  function automatic int arg(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "dlf_driver: plusarg +%s= is missing", name);
    return value;
  endfunction

  dlf #(.GEARS(GEARS)) dut (.clk_i(clk), .rst_ni(rst_n), .preset_i(preset), .run_i(run), .regear_i(1'b0), .boost_i(boost),
           .boost_gear_i(bgear), .up_i(up_int), .up_now_i(up),
           .fine_preset_i(fine_preset), .kp0_i(kp0), .kp1_i(kp1), .ki0_i(ki0), .ki1_i(ki1),
           .gear0_i(gear0), .gear_flips_i(flips), .dsm_en_i(dsm), .fine_o(fine), .prop_o(prop),
           .integ_o(integ), .gear_o(gear));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) up_q <= 1'b0;
    else        up_q <= up;
  end
  assign up_int = (DELAY != 0) ? up_q : up;

  initial begin
    string path;
    if (!$value$plusargs("seq=%s", path)) $fatal(1, "dlf_driver: plusarg +seq= is missing");
    $readmemb(path, seq);
    n = arg("n");
    fine_preset = 10'(arg("preset"));
    kp0 = 6'(arg("kp0")); kp1 = 6'(arg("kp1"));
    ki0 = 10'(arg("ki0")); ki1 = 10'(arg("ki1"));
    gear0 = 10'(arg("gear0")); flips = 8'(arg("flips")); dsm = 1'(arg("dsm"));
    bgear = 3'(arg("bgear"));
    #1000 rst_n = 1'b1;
    // two falling edges of preset
    repeat (2) begin #2000 clk = 1'b0; #2000 clk = 1'b1; end
    preset = 1'b0; run = 1'b1;
    for (int k = 0; k < n; k++) begin
      if ($isunknown(seq[k])) $fatal(1, "dlf_driver: edge %0d is not two bits of 0 or 1", k);
      up = seq[k][0];
      boost = seq[k][1];
      #1999 integ_pre = integ;
      #1 clk = 1'b0;             // the active (falling) edge
      #1;
      $display("code %0d %0d %0d %0d", fine, prop, integ_pre, gear);
      #1999 clk = 1'b1;
    end
    $finish;
  end
endmodule
