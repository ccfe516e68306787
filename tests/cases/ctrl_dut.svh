// ctrl_dut.svh: the logic's top (rtl/oscsampclk_ctrl.sv) as the unit benches of the whole logic
// drive it: its ports as signals of the bench, the instance dut, and the 250 MHz reference clock
// (4 ns, starting high). The register port starts idle (we 0, addr 0, wdata 0). fb toggles every
// 1.9 ns while en is 1 (a running DCO for the watchdog's edge check, rtl/fb_watch.sv) and stays low
// while en is 0 or fb_stop is 1 (a stopped DCO).
// Include inside a bench module, before anything that uses these signals (loop_model.svh does).
logic clk = 1'b1, rst_n = 1'b1, sgn = 1'b0, prop, upd, lp, en, lock, lol, cal_fail;
logic [2:0] band;
logic [9:0] fine;
logic [1:0] rband;
logic [3:0] nsel;
logic [15:0] rdata;
logic        we = 1'b0;
logic [4:0]  addr = '0;
logic [15:0] wdata = '0;

logic fb = 1'b0, fb_stop = 1'b0;
always #1900 fb = (en === 1'b1 && !fb_stop) ? ~fb : 1'b0;

oscsampclk_ctrl dut (
  .clk, .rst_n, .sgn, .fb, .reg_we(we), .reg_addr(addr), .reg_wdata(wdata), .reg_rdata(rdata),
  .band, .fine, .prop, .upd, .rband, .lp, .en, .lock, .lol, .cal_fail, .nsel
);
always #2000 clk = ~clk;
