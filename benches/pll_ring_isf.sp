* pll_ring_isf: the ring's impulse sensitivity from small charge kicks in one transient
* (template filled by benches/pll.py). Two identical rings from one start, each loaded as in the
* product (tspc_div2 on p0 with the divider's chain and csw_bank's clock gates on its q and qb,
* clk_buf with the 20 fF ADC load on n0 and p0). These loads added 90 devices a ring to its 58
* with the single-input clk_buf of 6 transistors (106 with the crossing clk_buf's 22, run in the
* model bench at tt on 2026-12-22: cells/clk_buf.sp): with the old clk_buf this deck alone took
* 283 one-core seconds at tt 25 C (17.4 ns; 2026-12-20, on a machine loaded to about 10 runs on
* 8 cores), where the model bench's record gave the ring's kicks 52-111 s before.
* A held bias point: this is a measurement deck, and freq_det's output vctrl is held by an ideal
* source (Vctrl) at @VCTRL@ V, which benches/pll.py fills with the mean of vctrl over the window of
* its closed-loop DCO run of this mode (pll_dco.sp, copy a: the FLL closed). The control section
* prints the held level (held_vctrl) and the unkicked ring's time for 20 periods (held_ring_t), to be
* read against that closed-loop run's vctrl and frequency in the model bench's record: a held
* vctrl at the closed loop's mean need not give the closed loop's frequency (vctrl ripples with
* the detector's charge pulses; docs/failures/tuning-start-kick.md found a flat vctrl at the mean
* 2.4 % slow). Ring k is kicked
* at @KICK_NODE@ by a train of short current pulses (@KICK_AC@ aC each, @KICK_WIDTH@ s wide, every
* @KICK_EVERY@ s, their phases spread over the cycle); ring r is not. The shift of ring k's
* edges against ring r's, read just before each next kick, is each kick's phase shift.
.include "@HEADER@"
.include "@NETLIST@"
.options chgtol=1e-18 reltol=2e-4
Vdd vdd 0 {vdd}
Vctrl vctrl 0 @VCTRL@
Ven_drv en_drv 0 {vdd}
Ren en_drv en 1000
Vrb0_drv rb0_drv 0 @RB0@
Rrb0 rb0_drv rb0 1000
Vrb1_drv rb1_drv 0 @RB1@
Rrb1 rb1_drv rb1 1000
Xring_r vdd 0 en vctrl rb0 rb1 p0_r p1_r p2_r p3_r p4_r n0_r n1_r n2_r n3_r n4_r ring5
Xd2_r vdd 0 p0_r q_r qb_r tspc_div2
Xbuf_r vdd 0 n0_r p0_r clk_r clk_buf
Cadc_r clk_r 0 20f
* tspc_div2's q and qb loaded as in the product: q clocks the divider's three 2/3 cells as
* cells/divider.sp connects them (ratio 16, nsel low), fb carries bbpfd's fb gates; q and qb carry
* the gates that csw_bank puts on them (lp = 0), as benches/divider.sp stands them in
Xc0_r vdd 0 q_r m1_r 0 0 f1_r fb_r div23_cell
Xc1_r vdd 0 f1_r m2_r 0 0 f2_r m1_r div23_cell
Xc2_r vdd 0 f2_r vdd 0 0 f3_r m2_r div23_cell
Nfbp_r xb_r fb_r vdd vdd pmos_rvt l=20n nfin=2
Nfbn_r xb_r fb_r 0 0 nmos_rvt l=20n nfin=2
Ntgn_r ck_r vdd q_r 0 nmos_lvt l=20n nfin=4
Ntgp_r ck_r 0 q_r vdd pmos_lvt l=20n nfin=4
Nckp_r ckb_r ck_r vdd vdd pmos_lvt l=20n nfin=4
Nckn_r ckb_r ck_r 0 0 nmos_lvt l=20n nfin=4
Nnorp_r nor2_r ck_r vdd vdd pmos_lvt l=20n nfin=14
Nnorn_r nor2_r ck_r 0 0 nmos_lvt l=20n nfin=6
Nnor1p_r nor1_r ckb_r vdd vdd pmos_lvt l=20n nfin=14
Nnor1n_r nor1_r ckb_r 0 0 nmos_lvt l=20n nfin=6
Nlpp_r q4x_r qb_r vdd vdd pmos_lvt l=20n nfin=2
Nlpn_r q4x_r qb_r 0 0 nmos_lvt l=20n nfin=3
Cw_f1_r f1_r 0 {cwire}
Cw_f2_r f2_r 0 {cwire}
Cw_f3_r f3_r 0 {cwire}
Cw_m1_r m1_r 0 {cwire}
Cw_m2_r m2_r 0 {cwire}
Cw_fb_r fb_r 0 {cwire}
Cw_xb_r xb_r 0 {cwire}
Cw_ck_r ck_r 0 {cwire}
Cw_ckb_r ckb_r 0 {cwire}
Cw_nor2_r nor2_r 0 {cwire}
Cw_nor1_r nor1_r 0 {cwire}
Cw_q4x_r q4x_r 0 {cwire}
Xring_k vdd 0 en vctrl rb0 rb1 p0_k p1_k p2_k p3_k p4_k n0_k n1_k n2_k n3_k n4_k ring5
Xd2_k vdd 0 p0_k q_k qb_k tspc_div2
Xbuf_k vdd 0 n0_k p0_k clk_k clk_buf
Cadc_k clk_k 0 20f
* tspc_div2's q and qb loaded as in the product: q clocks the divider's three 2/3 cells as
* cells/divider.sp connects them (ratio 16, nsel low), fb carries bbpfd's fb gates; q and qb carry
* the gates that csw_bank puts on them (lp = 0), as benches/divider.sp stands them in
Xc0_k vdd 0 q_k m1_k 0 0 f1_k fb_k div23_cell
Xc1_k vdd 0 f1_k m2_k 0 0 f2_k m1_k div23_cell
Xc2_k vdd 0 f2_k vdd 0 0 f3_k m2_k div23_cell
Nfbp_k xb_k fb_k vdd vdd pmos_rvt l=20n nfin=2
Nfbn_k xb_k fb_k 0 0 nmos_rvt l=20n nfin=2
Ntgn_k ck_k vdd q_k 0 nmos_lvt l=20n nfin=4
Ntgp_k ck_k 0 q_k vdd pmos_lvt l=20n nfin=4
Nckp_k ckb_k ck_k vdd vdd pmos_lvt l=20n nfin=4
Nckn_k ckb_k ck_k 0 0 nmos_lvt l=20n nfin=4
Nnorp_k nor2_k ck_k vdd vdd pmos_lvt l=20n nfin=14
Nnorn_k nor2_k ck_k 0 0 nmos_lvt l=20n nfin=6
Nnor1p_k nor1_k ckb_k vdd vdd pmos_lvt l=20n nfin=14
Nnor1n_k nor1_k ckb_k 0 0 nmos_lvt l=20n nfin=6
Nlpp_k q4x_k qb_k vdd vdd pmos_lvt l=20n nfin=2
Nlpn_k q4x_k qb_k 0 0 nmos_lvt l=20n nfin=3
Cw_f1_k f1_k 0 {cwire}
Cw_f2_k f2_k 0 {cwire}
Cw_f3_k f3_k 0 {cwire}
Cw_m1_k m1_k 0 {cwire}
Cw_m2_k m2_k 0 {cwire}
Cw_fb_k fb_k 0 {cwire}
Cw_xb_k xb_k 0 {cwire}
Cw_ck_k ck_k 0 {cwire}
Cw_ckb_k ckb_k 0 {cwire}
Cw_nor2_k nor2_k 0 {cwire}
Cw_nor1_k nor1_k 0 {cwire}
Cw_q4x_k q4x_k 0 {cwire}
Cw_en en 0 {cwire}
Cw_rb0 rb0 0 {cwire}
Cw_rb1 rb1 0 {cwire}
Cw_q_r q_r 0 {cwire}
Cw_qb_r qb_r 0 {cwire}
Cw_clk_r clk_r 0 {cwire}
Cw_q_k q_k 0 {cwire}
Cw_qb_k qb_k 0 {cwire}
Cw_clk_k clk_k 0 {cwire}
* the kicks: current into the node (a stimulus of this measurement, not part of the IP)
Ikick 0 @KICK_NODE@ pwl(@KICK_PWL@)
.ic v(p0_r)=0 v(p1_r)={vdd} v(p2_r)=0 v(p3_r)={vdd} v(p4_r)=0
+ v(n0_r)={vdd} v(n1_r)=0 v(n2_r)={vdd} v(n3_r)=0 v(n4_r)={vdd}
.ic v(p0_k)=0 v(p1_k)={vdd} v(p2_k)=0 v(p3_k)={vdd} v(p4_k)=0
+ v(n0_k)={vdd} v(n1_k)=0 v(n2_k)={vdd} v(n3_k)=0 v(n4_k)={vdd}
.tran 0.1p @TSTOP@ 0 @TMAX@ uic
* the unkicked ring's time for 20 periods at the held vctrl, printed as held_ring_t (tt 25 C at
* 0.373 V: 4.8535 ns, 4.121 GHz, in a run of this deck alone on 2026-12-20, schematic)
.meas tran held_ring_t trig v(p0_r) val={vdd/2} rise=4 targ v(p0_r) val={vdd/2} rise=24
.save @SAVE@
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
echo held_vctrl = @VCTRL@
wrdata @DATA@ @SAVE@
quit
.endc
.end
