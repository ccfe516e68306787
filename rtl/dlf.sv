// dlf: gear-shifting digital loop filter of the bang-bang PLL.
//
// The bang-bang detector says, once a reference cycle, whether the feedback edge lags (up_i = 1:
// the DCO must speed up) or leads. The DCO's capacitor DAC is slower for a larger code, so speeding
// up means less capacitance:
//   integral path:      acc[k+1] = acc[k] - (up ? +ki : -ki)      (ki in 2^-FRAC_W fine LSBs)
//   proportional path:  prop_o   = !up                            (one unit capacitor, every gear)
//                       fine_o   = int(acc) - (up ? +kp : -kp)    (kp fine LSBs)
// Gear 0 (acquisition) pulls a phase step in with the larger proportional step kp0 and integral
// gain ki0; after gear0_cycles_i reference cycles the filter shifts to gear 1 (tracking), with
// the proportional step kp1 and the integral gain ki1. The integral code saturates at 0 and
// 2^FINE_W - 1; the proportional offset is saturated the same way.
// Why tracking keeps a step in the fine code: the integral code moves in whole fine LSBs, so
// alone it leaves up to half an LSB of frequency error, and a full LSB once it steps past the
// best code; the prop unit alone (about 1.5 LSB, +-0.78 about its mean) reverses the phase only
// slowly against that: the locked phase wandered from -14 to +23 ps in runs of 6 to 14 equal
// decisions (tt, transistor loop).
// kp1 = 1 LSB adds +-1 LSB: +-5.0 ps a cycle with prop, more than the 4.3 ps that an integral
// code one LSB past the best leaves, so each decision turns the phase back.
// preset_i loads the integral accumulator with fine_preset_i (fraction zero), drives the preset
// onto the outputs and holds the filter; run_i closes the loop.
`timescale 1ps/1ps
module dlf #(
  parameter int FINE_W = 8,   // width of the fine (integral) code
  parameter int FRAC_W = 6,   // fraction bits of the integral accumulator
  parameter int KI_W   = 8,   // width of the integral gains
  parameter int KP_W   = 4,   // width of the proportional gains
  parameter int GEAR_W = 8    // width of the gear-0 duration counter
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              preset_i,        // load fine_preset_i, hold
  input  logic              run_i,           // loop closed
  input  logic              up_i,            // retimed detector decision: 1 = feedback lags
  input  logic [FINE_W-1:0] fine_preset_i,
  input  logic [KP_W-1:0]   kp0_i,           // gear-0 proportional step, fine LSBs
  input  logic [KP_W-1:0]   kp1_i,           // gear-1 proportional step, fine LSBs
  input  logic [KI_W-1:0]   ki0_i,           // gear-0 integral step, 2^-FRAC_W fine LSBs
  input  logic [KI_W-1:0]   ki1_i,           // gear-1 integral step, 2^-FRAC_W fine LSBs
  input  logic [GEAR_W-1:0] gear0_cycles_i,  // reference cycles spent in gear 0
  output logic [FINE_W-1:0] fine_o,          // to the capacitor DAC's fine bits
  output logic              prop_o,          // to the capacitor DAC's proportional unit
  output logic [FINE_W-1:0] integ_o,         // integral code alone (for lock detection)
  output logic              gear_o           // 0 acquisition, 1 tracking
);
  localparam int ACC_W = FINE_W + FRAC_W + 1;           // one sign bit of headroom
  localparam logic signed [ACC_W-1:0] ACC_MAX = {1'b0, {(FINE_W + FRAC_W){1'b1}}};

  logic signed [ACC_W-1:0] acc_q, acc_d;
  logic [GEAR_W-1:0]       gear_cnt_q, gear_cnt_d;
  logic                    gear_q, gear_d;
  logic [FINE_W-1:0]       fine_q, fine_d;
  logic                    prop_q, prop_d;

  logic signed [ACC_W-1:0] ki_s, acc_next;
  logic [FINE_W-1:0]       integ, integ_next;
  logic [FINE_W:0]         kp_ext, fine_up, fine_dn;
  logic [FINE_W-1:0]       fine_less, fine_more;

  assign ki_s     = ACC_W'(signed'({1'b0, (gear_q ? ki1_i : ki0_i)}));
  assign acc_next = up_i ? acc_q - ki_s : acc_q + ki_s;
  assign integ    = acc_q[FRAC_W +: FINE_W];
  assign integ_next = acc_d[FRAC_W +: FINE_W];
  assign kp_ext   = (FINE_W+1)'(gear_q ? kp1_i : kp0_i);
  assign fine_up  = {1'b0, integ_next} + kp_ext;
  assign fine_dn  = {1'b0, integ_next} - kp_ext;
  assign fine_less = fine_dn[FINE_W] ? '0 : fine_dn[FINE_W-1:0];   // saturates at 0
  assign fine_more = fine_up[FINE_W] ? '1 : fine_up[FINE_W-1:0];   // saturates at full scale

  always_comb begin
    acc_d      = acc_q;
    gear_cnt_d = gear_cnt_q;
    gear_d     = gear_q;
    fine_d     = fine_q;
    prop_d     = prop_q;
    if (preset_i) begin
      acc_d      = ACC_W'({1'b0, fine_preset_i, {FRAC_W{1'b0}}});
      gear_cnt_d = '0;
      gear_d     = 1'b0;
      fine_d     = fine_preset_i;
      prop_d     = 1'b1;
    end else if (run_i) begin
      // integral path, saturating at the ends of the fine range
      if (acc_next < 0)             acc_d = '0;
      else if (acc_next > ACC_MAX)  acc_d = ACC_MAX;
      else                          acc_d = acc_next;
      // gear shift
      if (!gear_q) begin
        if (gear_cnt_q >= gear0_cycles_i) gear_d = 1'b1;
        else                              gear_cnt_d = gear_cnt_q + 1'b1;
      end
      // proportional path
      prop_d = !up_i;
      fine_d = up_i ? fine_less : fine_more;   // less capacitance speeds the DCO up
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q      <= '0;
      gear_cnt_q <= '0;
      gear_q     <= 1'b0;
      fine_q     <= '0;
      prop_q     <= 1'b1;
    end else begin
      acc_q      <= acc_d;
      gear_cnt_q <= gear_cnt_d;
      gear_q     <= gear_d;
      fine_q     <= fine_d;
      prop_q     <= prop_d;
    end
  end

  // while preset (and in reset, when the level above holds preset_i), the codes are the preset
  assign fine_o  = preset_i ? fine_preset_i : fine_q;
  assign prop_o  = preset_i ? 1'b1 : prop_q;
  assign integ_o = integ;
  assign gear_o  = gear_q;
endmodule
