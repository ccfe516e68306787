* @TITLE@
* DCO with its FLL closed (template of the pushing, fll and carry benches; benches/dco_closed.py
* fills the @...@ fields: the code sources, the saved vectors, and the control section).
*   The four leaf cells of cells/dco.sp (bias_r, freq_det, csw_bank, ring5), connected as dco.sp
*   connects them (tests/test_dco_closed.py compares the two), each fed through its own 0 V
*   ammeter so that the bench reads every block's supply current. Loads as in the top: tspc_div2
*   on p0 makes phi/phib for csw_bank, and its q clocks the divider's chain of three div23_cell as
*   cells/divider.sp connects them (ratio 16; the three cells on one ammeter, with the gate load
*   that stands for the detector's fb input), fb loaded by those gates; clk_buf on n0 and p0 drives the
*   20 fF ADC clock load.
*   The DCO and its loads share one supply, vdd*sup (the pushing bench varies sup); the code lines
*   come from the logic's supply (vdd) through 1 kohm (its output driver) with 20 ps edges, each
*   at level l0_PIN, then l1_PIN .. lN_PIN from the times t_s1 < t_s2 < .. < t_sN, and upd, the
*   logic's code-update flag (rtl/oscsampclk_ctrl.sv), toggles with the codes at every step time,
*   low until t_s1 (the logic toggles it at every edge that can change a code; csw_bank takes fine
*   and prop whole 2 to 3 periods of phi after each toggle). dco_closed.py writes these sources
*   into the CODES field for a deck's number of steps N (a step time past the run's end never
*   comes): the fll bench steps the fine code once, the pushing bench holds one code (one step
*   past its runs' end), the carry bench steps it 24 times.
.include "@HEADER@"
.include "@NETLIST@"
* A charge tolerance of 0.1 fC, below the fC that the small nodes carry (ngspice's default of
* 10 fC let the trapezoidal rule stop on "timestep too small" in the loop bench's decks).
.options chgtol=1e-16
@PARAMS@

* ---- supply: one source for the DCO and its loads, an ammeter per block ----
Vsup vdd_s 0 {vdd*sup}
Vi_bias vdd_s vdd_bias 0
Vi_det vdd_s vdd_det 0
Vi_csw vdd_s vdd_csw 0
Vi_ring vdd_s vdd_ring 0
Vi_div2 vdd_s vdd_div2 0
Vi_div23 vdd_s vdd_div23 0
Vi_buf vdd_s vdd_buf 0

* ---- code lines from the logic, and upd (benches/dco_closed.py codes_field) ----
@CODES@
Rupd upd_drv upd 1k
Ren en_drv en 1k
Rlp lp_drv lp 1k
Rrband0 rband0_drv rband0 1k
Rrband1 rband1_drv rband1 1k
Rband0 band0_drv band0 1k
Rband1 band1_drv band1 1k
Rband2 band2_drv band2 1k
Rfine0 fine0_drv fine0 1k
Rfine1 fine1_drv fine1 1k
Rfine2 fine2_drv fine2 1k
Rfine3 fine3_drv fine3 1k
Rfine4 fine4_drv fine4 1k
Rfine5 fine5_drv fine5 1k
Rfine6 fine6_drv fine6 1k
Rfine7 fine7_drv fine7 1k
Rfine8 fine8_drv fine8 1k
Rfine9 fine9_drv fine9 1k
Rprop prop_drv prop 1k

* ---- the DCO: cells/dco.sp's four leaf cells and its wire loads ----
Xbias vdd_bias 0 en lp vr vsw vgp vgn bias_r
Xdet vdd_det 0 en lp vgp vgn vs vctrl freq_det
Xcsw vdd_csw 0 vs phi phib lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 prop en upd csw_bank
Xring vdd_ring 0 en vctrl rband0 rband1 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 ring5
Cw_vr vr 0 {cwire}
Cw_vsw vsw 0 {cwire}
Cw_vgp vgp 0 {cwire}
Cw_vgn vgn 0 {cwire}

* ---- its loads, as in cells/oscsampclk_analog.sp and cells/divider.sp ----
* the divider as cells/divider.sp connects its cells (tspc_div2, then the three 2/3 cells, the
* ratio code at N = 16: nsel0..3 low, as the logic drives them after reset), so that tspc_div2's
* q carries cell0 with its modulus input m1 from cell1, as in the product; fb (cell0's modout)
* carries the gates of bbpfd's fb flip-flop (Np_xb, Nn_ub1: nfin 2 each) and its wire
Xd2 vdd_div2 0 p0 phi phib tspc_div2
Xc0 vdd_div23 0 phi m1 0 0 f1 fb div23_cell
Xc1 vdd_div23 0 f1 m2 0 0 f2 m1 div23_cell
Xc2 vdd_div23 0 f2 vdd_div23 0 0 f3 m2 div23_cell
Nfbp xb fb vdd_s vdd_s pmos_rvt l=20n nfin=2
Nfbn xb fb 0 0 nmos_rvt l=20n nfin=2
Xbuf vdd_buf 0 n0 p0 clk_adc clk_buf
* the ADC's input, not the IP's: not scaled by cfac
Cadc clk_adc 0 20f

* ---- wire loads of this level's nets (ring5 carries its phases' own) ----
Cw_phi phi 0 {cwire}
Cw_phib phib 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vs vs 0 {cwire}
Cw_clk_adc clk_adc 0 {cwire}
Cw_f1 f1 0 {cwire}
Cw_f2 f2 0 {cwire}
Cw_f3 f3 0 {cwire}
Cw_m1 m1 0 {cwire}
Cw_m2 m2 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_xb xb 0 {cwire}
Cw_en en 0 {cwire}
Cw_lp lp 0 {cwire}
Cw_rband0 rband0 0 {cwire}
Cw_rband1 rband1 0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_fine0 fine0 0 {cwire}
Cw_fine1 fine1 0 {cwire}
Cw_fine2 fine2 0 {cwire}
Cw_fine3 fine3 0 {cwire}
Cw_fine4 fine4 0 {cwire}
Cw_fine5 fine5 0 {cwire}
Cw_fine6 fine6 0 {cwire}
Cw_fine7 fine7 0 {cwire}
Cw_fine8 fine8 0 {cwire}
Cw_fine9 fine9 0 {cwire}
Cw_prop prop 0 {cwire}
Cw_upd upd 0 {cwire}

* ---- start: the FLL's two capacitors at the operating point, the ring in one static pattern
* (one stage in transition starts it: cells/dco.sp); every other node from 0 V (uic) ----
.ic v(vctrl)={ic_vctrl} v(vs)={ic_vs}
.ic v(p0)=0 v(p1)={vdd*sup} v(p2)=0 v(p3)={vdd*sup} v(p4)=0
+ v(n0)={vdd*sup} v(n1)=0 v(n2)={vdd*sup} v(n3)=0 v(n4)={vdd*sup}
* csw_bank's code gates hold the first code, as en = 0 (open) leaves them in the product
* before the bias starts; the bench starts with en at its first level
.ic v(xcsw.qfine0)={vdd*sup*l0_fine0}
.ic v(xcsw.qfine1)={vdd*sup*l0_fine1}
.ic v(xcsw.qfine2)={vdd*sup*l0_fine2}
.ic v(xcsw.qfine3)={vdd*sup*l0_fine3}
.ic v(xcsw.qfine4)={vdd*sup*l0_fine4}
.ic v(xcsw.qfine5)={vdd*sup*l0_fine5}
.ic v(xcsw.qfine6)={vdd*sup*l0_fine6}
.ic v(xcsw.qfine7)={vdd*sup*l0_fine7}
.ic v(xcsw.qfine8)={vdd*sup*l0_fine8}
.ic v(xcsw.qfine9)={vdd*sup*l0_fine9}
.ic v(xcsw.qprop)={vdd*sup*l0_prop}

* ---- probes: .save keeps only what the bench reads (dco_closed.VECTORS, or the bench's own) ----
.save @SAVE@

@CONTROL@
.end
