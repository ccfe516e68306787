* tuning: one operating point of the DCO with its FLL closed (deck template of benches/tuning.py)
*
* The DCO (cells/dco.sp: bias_r, freq_det, csw_bank, ring5) with its real loads: p0 clocks the
* divider (cells/divider.sp: tspc_div2, whose q (phi) and qb (phib) switch the Csw bank and whose
* q clocks the chain of three 2/3 cells; ratio 16, nsel0..3 low through the logic's 1 kohm; fb
* loaded by the gates of bbpfd's fb flip-flop, Np_xb and Nn_ub1, nfin 2 each, as benches/divider.sp
* loads it, on the buffer's supply); n0 and p0 drive clk_buf into the ADC's 20 fF and a wire load,
* as in cells/oscsampclk_analog.sp. The codes come through 1 kohm, as the logic's outputs drive
* them. The whole of it is the subcircuit tuning_dut, placed once (instance xa).
* benches/tuning.py fills the @...@ fields, one deck a run:
*   @HEADER@ @NETLIST@   the corner's (or the typical corner's) models, .temp, parameters; the cells
*   @ROOT@               the project's root, for the levels above the leaf cells
*   @CODES_A@            instance parameters: c_lp c_band0..2 c_fine0..9 c_prop (0/1)
*   @VC_A@ @VS_A@        the preset of vctrl and vs, the FLL's two state nodes, for the .ic lines
*                        (the bench's estimate of this operating point)
*   @IC_A@               .ic of the off Csw bits' floating nodes (see below) and of the bank's
*                        code gates (holding the code)
*   @IC_START@           .ic of the supplies, the code lines and the nodes of bias_r and freq_det
*                        at their operating point (see below)
*   @TSTOP@ @TMAX@       run length and largest time step
*   @DATA@               the data file
*
* Start: the cells' own start-up from .ic (uic), powered and biased: vctrl and vs at their preset
* (vs's .ic set below it by freq_det's CLb, which keeps its own ic of vs at 0.13 V: the bench's
* vs_ic), the ring's ten phases in one static pattern with one stage in transition (cells/ring5.sp
* has no stable DC state, so the pattern only makes the start quicker), the supply nodes at vdd,
* every code line (driver and line) at its level, and the nodes of bias_r and freq_det (vr, vsw,
* vgp, vgn and their internal nodes) at their operating point in the point's mode, from a DC run
* of the two cells at this corner and temperature (benches/tuning.py bias_points, start_ic); every
* other node at 0 V. No source acts on the FLL's state nodes. Under uic ngspice starts every
* capacitor, the devices' own too, from the .ic voltages and 0 V elsewhere, the supply nodes
* included: without those lines the code lines charged through 1 kohm into the bias cell's large
* gates, the bias came up in the wrong mode for ~0.2 ns and pulled vctrl down by 36-40 mV, and the
* FLL's tail needed the sweep's runs twice as long (docs/failures/tuning-start-kick.md, "The bias
* started at its operating point"). With ring4 a hold through 1 ohm for the first 1.5 ns stood in for this
* start; it is gone with ring5. The floating
* node of each off Csw bit starts where its switch's leakage balances (slightly below 0 V, as
* the bench computes), not at 0 V, from which it drifted by 0.7 mV/ns at tt 105 C (the 1.9 pF of
* band 2 off: about 1.3 uA drawn through the bank, 0.2 % of the detector's current).
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/dco.sp"
.include "@ROOT@/cells/divider.sp"
* a charge tolerance below the fC that the small nodes carry (as the loop bench's decks)
.options chgtol=1e-16

.subckt tuning_dut vdd_dco vdd_div vdd_buf params: c_en=1 c_lp=0 c_rband0=1 c_rband1=0
+ c_band0=0 c_band1=0 c_band2=0 c_fine0=0 c_fine1=0 c_fine2=0 c_fine3=0 c_fine4=0 c_fine5=0
+ c_fine6=0 c_fine7=0 c_fine8=0 c_fine9=0 c_prop=0
* code lines through the logic's 1 kohm output
Ven en_drv 0 {c_en*vdd}
Vlp lp_drv 0 {c_lp*vdd}
Vrband0 rband0_drv 0 {c_rband0*vdd}
Vrband1 rband1_drv 0 {c_rband1*vdd}
Vband0 band0_drv 0 {c_band0*vdd}
Vband1 band1_drv 0 {c_band1*vdd}
Vband2 band2_drv 0 {c_band2*vdd}
Vfine0 fine0_drv 0 {c_fine0*vdd}
Vfine1 fine1_drv 0 {c_fine1*vdd}
Vfine2 fine2_drv 0 {c_fine2*vdd}
Vfine3 fine3_drv 0 {c_fine3*vdd}
Vfine4 fine4_drv 0 {c_fine4*vdd}
Vfine5 fine5_drv 0 {c_fine5*vdd}
Vfine6 fine6_drv 0 {c_fine6*vdd}
Vfine7 fine7_drv 0 {c_fine7*vdd}
Vfine8 fine8_drv 0 {c_fine8*vdd}
Vfine9 fine9_drv 0 {c_fine9*vdd}
Vprop prop_drv 0 {c_prop*vdd}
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
* the logic's code-update flag, held: the code is static, and the bank's code gates start holding
* it (@IC_A@), as en = 0 leaves them in the product
Vupd upd_drv 0 0
Rupd upd_drv upd 1k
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
* the DCO, the divider and its fb load, the output buffer and the ADC's clock load
Xdco vdd_dco 0 en lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ prop rband0 rband1 phi phib p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vctrl vs upd dco
Vnsel nsel_drv 0 0
Rnsel nsel_drv nsel 1k
Cw_nsel nsel 0 {cwire}
Xdiv vdd_div 0 p0 nsel nsel nsel nsel phi phib fb divider
Nfbp xb fb vdd_buf vdd_buf pmos_rvt l=20n nfin=2
Nfbn xb fb 0 0 nmos_rvt l=20n nfin=2
Xbuf vdd_buf 0 n0 p0 clk_adc clk_buf
Cadc clk_adc 0 20f
Cw_phi phi 0 {cwire}
Cw_phib phib 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vs vs 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_xb xb 0 {cwire}
Cw_clk_adc clk_adc 0 {cwire}
.ends tuning_dut

* supplies: the DCO, the divider, the output buffer with the fb gate load (one each, so that
* their currents are read apart)
Vdd_dco vdd_dco 0 {vdd}
Vdd_div vdd_div 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}
Xa vdd_dco vdd_div vdd_buf tuning_dut @CODES_A@
.ic v(xa.vctrl)=@VC_A@ v(xa.vs)=@VS_A@ v(xa.p0)=0 v(xa.p1)={vdd} v(xa.p2)=0 v(xa.p3)={vdd} v(xa.p4)=0
+ v(xa.n0)={vdd} v(xa.n1)=0 v(xa.n2)={vdd} v(xa.n3)=0 v(xa.n4)={vdd}
@IC_A@
@IC_START@

.tran 1p @TSTOP@ 0 @TMAX@ uic
.save v(xa.p0) v(xa.clk_adc) v(xa.vctrl) v(xa.vs) v(xa.xdco.xdet.sp) v(xa.xdco.vsw) i(vdd_dco) i(vdd_div) i(vdd_buf)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata @DATA@ v(xa.p0) v(xa.clk_adc) v(xa.vctrl) v(xa.vs) v(xa.xdco.xdet.sp) v(xa.xdco.vsw) i(vdd_dco) i(vdd_div) i(vdd_buf)
quit
.endc
.end
