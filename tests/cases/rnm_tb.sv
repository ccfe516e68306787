// rnm_tb: small benches of the real-number models alone (model/rnm), run by tests/test_rnm.py,
// which holds the independent answers (closed forms from the parameter file) and the
// tolerances. One bench a run, chosen by +test=NAME; each prints `key value` lines for the test.
//   dco_period  codes (band, fine, prop, lp from +band= +fine= +prop= +lp=), the DCO's noise
//               off, 60 tau of settling, then the mean edge spacing over 64 cycles:
//               `period_ps X`
//   dco_step    noise off; settled at code A (+fine=), then at time 0 of the step fine set to
//               +fine2=: every rising edge's time and the period it starts: `edge T P` lines,
//               and `step_ps T`
//   dco_jitter  noise on at +lp=; M = round(4000 / T) cycles a sample, 3000 samples:
//               `cycles M`, `walk_rms_ps X` (rms of each M-cycle span less its noiseless length)
//   div         nsel from +nsel= (4 bits, decimal), DCO at +band=/+fine=: DCO rising edges
//               between fb rising edges over 20 output cycles (`count K` lines) and the delay
//               from the last DCO edge to the fb edge (`delay_ps X`)
//   pfd         ref and fb driven here with d = t_fb - t_ref = +d_fs= (femtoseconds, may be
//               negative), 200 pairs: `ones K` (decisions 1 read at each reference's falling
//               edge) of `pairs 200`
//   x_code      the DCO with band unknown after 20 ns (must stop)
//   x_latch     the DCO with latch unknown after 20 ns (must stop)
//   latch       band 2 fine 512, noise off: latch pulsed at 20 ns, en low from 40 to 60 ns, then
//               up to 80 ns: `edges_before K` (rising edges up to 20 ns), `edges_latched K`
//               (after the pulse, the en pulse included: 20 to 60 ns), `edges_after K`
//               (60 to 80 ns), `latches K` (the model's count), `last_before_ps T` (the last
//               edge before 60 ns)
//   range       the DCO's target pushed past its range by offset_ps after 20 ns (must stop)
//   capture     the Csw bank's capture: band 2, lp 0, noise off, en 1 from time 0, every rising
//               edge printed (`edge T`). Six rounds, each 60 ns after the last load: the pins
//               change (fine 300 prop 1 <-> fine 700 prop 0) with no upd toggle (`pins T FINE
//               PROP`), 30 ns later plus 97 ps a round (so the toggle meets phi at six phases)
//               upd toggles (`toggle T`); the loaded code's changes are printed (`loaded T FINE
//               PROP`, the model's fine_l and prop_l)
//   transparent band 2, lp 0, noise off: fine 300 prop 1, en 1 at 0; en 0 at 60 ns, the pins
//               fine 700 prop 0 at 61 ns with no upd toggle, en 1 at 70 ns, then up to 130 ns:
//               `edge T`, `pins T FINE PROP`, `loaded T FINE PROP` lines as in capture, and
//               `en T V` at each change of en
//   x_upd       the DCO with upd unknown after 20 ns while en = 1 (must stop)
`timescale 1ps/1fs
module rnm_tb;
  logic       en = 1'b0, lp = 1'b0, prop = 1'b0;
  logic [2:0] band = 3'd2;
  logic [9:0] fine = 10'd512;
  logic [1:0] rband = 2'd1;
  logic [3:0] nsel = 4'd0;
  logic       dco_clk, fb, sgn;
  logic       ref_clk = 1'b0, fb_drv = 1'b0;
  string      test;

  logic       latch = 1'b0;
  logic       upd = 1'b0;
  dco_rnm u_dco (.en, .lp, .band, .fine, .prop, .upd, .rband, .latch, .clk_o(dco_clk));
  div_rnm u_div (.clk_i(dco_clk), .nsel, .fb_o(fb));
  pfd_rnm u_pfd (.ref_i(ref_clk), .fb_i(fb_drv), .sgn_o(sgn));

  function automatic int arg(string name);
    int v;
    if (!$value$plusargs({name, "=%d"}, v)) $fatal(1, "rnm_tb: plusarg +%s= is missing", name);
    return v;
  endfunction

  task automatic codes();
    band = 3'(arg("band")); fine = 10'(arg("fine")); prop = 1'(arg("prop")); lp = 1'(arg("lp"));
  endtask

  real t_first, t_step;
  real t_rise_last = -1.0;
  always @(posedge dco_clk) t_rise_last = $realtime;

  // capture and transparent: the edges, the loaded code and en as they change
  bit show = 1'b0;
  always @(posedge dco_clk) if (show) $display("edge %.6f", $realtime);
  always @(u_dco.fine_l, u_dco.prop_l) if (show) $display("loaded %.6f %0d %0d", $realtime, u_dco.fine_l, u_dco.prop_l);
  always @(en) if (show) $display("en %.6f %0d", $realtime, en);
  task automatic set_pins(int f, bit p);
    fine = 10'(f);
    prop = p;
    $display("pins %.6f %0d %0d", $realtime, f, p);
  endtask

  initial begin
    if (!$value$plusargs("test=%s", test)) $fatal(1, "rnm_tb: plusarg +test= is missing");
    if (test == "dco_period") begin
      codes();
      u_dco.jitter_scale = 0.0;
      en = 1'b1;
      #(60.0 * 1.0e12 / (2.0 * 3.141592653589793 * rnm_pkg::real_in($sformatf("fll_bw_hz_lp%0d", lp), 1.0e6, 1.0e10)));
      @(posedge dco_clk) t_first = $realtime;
      repeat (64) @(posedge dco_clk);
      $display("period_ps %.6f", ($realtime - t_first) / 64.0);
    end else if (test == "dco_step") begin
      codes();
      u_dco.jitter_scale = 0.0;
      en = 1'b1;
      #(400000.0);
      @(posedge dco_clk);
      t_step = $realtime;
      fine = 10'(arg("fine2"));
      upd = ~upd;   // the new code loaded 2 to 3 phi periods later
      $display("step_ps %.6f", t_step);
      repeat (400) begin
        @(posedge dco_clk);
        $display("edge %.6f %.9f", $realtime - t_step, u_dco.period_ps);
      end
    end else if (test == "dco_jitter") begin
      real span, sum2, p;
      int  m;
      codes();
      en = 1'b1;
      #(200000.0);
      @(posedge dco_clk);
      p = u_dco.period_ps;
      m = $rtoi(4000.0 / p + 0.5);
      sum2 = 0.0;
      repeat (3000) begin
        t_first = $realtime;
        repeat (m) @(posedge dco_clk);
        span = $realtime - t_first - m * p;
        sum2 += span * span;
      end
      $display("cycles %0d", m);
      $display("period_ps %.6f", p);
      $display("walk_rms_ps %.6f", $sqrt(sum2 / 3000.0));
    end else if (test == "div") begin
      int c;
      real t_dco;
      codes();
      nsel = 4'(arg("nsel"));
      en = 1'b1;
      @(posedge fb);
      repeat (20) begin
        c = 0;
        fork : count_edges
          forever @(posedge dco_clk) begin c++; t_dco = $realtime; end
          @(posedge fb);
        join_any
        disable count_edges;
        $display("count %0d", c);
        $display("delay_ps %.6f", $realtime - t_dco);
      end
    end else if (test == "pfd") begin
      real d, t0;
      int  ones;
      d = $itor(arg("d_fs")) * 1.0e-3;
      if (d < -900.0 || d > 900.0) $fatal(1, "rnm_tb: d_fs outside +-900 ps");
      ones = 0;
      repeat (200) begin
        // a 4 ns cycle: reference rising edge 1000 ps into it, fb rising edge at 1000 + d;
        // sgn is read at the reference's falling edge (3000 ps), as the logic reads it
        t0 = $realtime;
        fork
          begin #(1000.0) ref_clk = 1'b1; #(2000.0) ref_clk = 1'b0; ones += sgn; end
          begin #(1000.0 + d) fb_drv = 1'b1; #(1500.0) fb_drv = 1'b0; end
        join
        #(t0 + 4000.0 - $realtime);
      end
      $display("ones %0d", ones);
      $display("pairs 200");
    end else if (test == "x_code") begin
      en = 1'b1;
      #(20000.0);
      band = 3'bx0x;
      #(20000.0);
      $display("no_stop");
    end else if (test == "x_latch") begin
      en = 1'b1;
      #(20000.0);
      latch = 1'bx;
      #(20000.0);
      $display("no_stop");
    end else if (test == "latch") begin
      int n0, n1;
      real t_last;
      band = 3'd2; fine = 10'd512; prop = 1'b1; lp = 1'b0;
      u_dco.jitter_scale = 0.0;
      en = 1'b1;
      #(20000.0 - $realtime);
      n0 = int'(u_dco.edges);
      latch = 1'b1;
      #(100.0) latch = 1'b0;
      #(40000.0 - $realtime) en = 1'b0;
      #(60000.0 - $realtime);
      n1 = int'(u_dco.edges);
      t_last = t_rise_last;
      en = 1'b1;
      #(80000.0 - $realtime);
      $display("edges_before %0d", n0);
      $display("edges_latched %0d", n1 - n0);
      $display("edges_after %0d", int'(u_dco.edges) - n1);
      $display("latches %0d", int'(u_dco.latches));
      $display("last_before_ps %0.3f", t_last);
    end else if (test == "capture") begin
      band = 3'd2; lp = 1'b0;
      u_dco.jitter_scale = 0.0;
      show = 1'b1;
      set_pins(300, 1'b1);
      en = 1'b1;
      for (int r = 0; r < 6; r++) begin
        #(60000.0);
        if (r % 2 == 0) set_pins(700, 1'b0);
        else            set_pins(300, 1'b1);
        #(30000.0 + 97.0 * r);
        upd = ~upd;
        $display("toggle %.6f", $realtime);
      end
      #(60000.0);
    end else if (test == "transparent") begin
      band = 3'd2; lp = 1'b0;
      u_dco.jitter_scale = 0.0;
      show = 1'b1;
      set_pins(300, 1'b1);
      en = 1'b1;
      #(60000.0 - $realtime) en = 1'b0;
      #(61000.0 - $realtime) set_pins(700, 1'b0);
      #(70000.0 - $realtime) en = 1'b1;
      #(130000.0 - $realtime);
    end else if (test == "x_upd") begin
      en = 1'b1;
      #(20000.0);
      upd = 1'bx;
      #(20000.0);
      $display("no_stop");
    end else if (test == "range") begin
      en = 1'b1;
      #(20000.0);
      u_dco.offset_ps = 2000.0;
      #(20000.0);
      $display("no_stop");
    end else $fatal(1, "rnm_tb: unknown test %s", test);
    $finish;
  end
endmodule
