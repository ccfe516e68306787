// ctrl_dut.svh: the logic's top (rtl/oscsampclk_ctrl.sv) as the unit benches of the whole logic
// drive it: its ports as signals of the bench, the instance dut, and the 250 MHz reference clock
// (4 ns, starting high). The register port starts idle (we 0, addr 0, wdata 0).
// Include inside a bench module, before anything that uses these signals (loop_model.svh does).
logic clk = 1'b1, rst_n = 1'b1, sgn = 1'b0, prop, lp, en, lock, lol, cal_fail;
logic [2:0] band;
logic [9:0] fine;
logic [1:0] rband;
logic [3:0] nsel;
logic [15:0] rdata;
logic        we = 1'b0;
logic [4:0]  addr = '0;
logic [15:0] wdata = '0;

oscsampclk_ctrl dut (
  .clk, .rst_n, .sgn, .reg_we(we), .reg_addr(addr), .reg_wdata(wdata), .reg_rdata(rdata),
  .band, .fine, .prop, .rband, .lp, .en, .lock, .lol, .cal_fail, .nsel
);
always #2000 clk = ~clk;
