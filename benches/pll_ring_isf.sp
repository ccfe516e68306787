* pll_ring_isf: the ring's impulse sensitivity from small charge kicks in one transient
* (template filled by benches/pll.py). Two identical rings from one start, vctrl held by a source
* at the value the FLL sets for 4 GHz (a measurement deck: in the DCO the FLL drives vctrl), each
* loaded as in the DCO (tspc_div2 on p0, clk_buf with the 20 fF ADC load on n0). Ring k is kicked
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
Xring_r vdd 0 en vctrl rb0 rb1 p0_r p1_r p2_r p3_r n0_r n1_r n2_r n3_r ring4
Xd2_r vdd 0 p0_r q_r qb_r tspc_div2
Xbuf_r vdd 0 n0_r clk_r clk_buf
Cadc_r clk_r 0 20f
Xring_k vdd 0 en vctrl rb0 rb1 p0_k p1_k p2_k p3_k n0_k n1_k n2_k n3_k ring4
Xd2_k vdd 0 p0_k q_k qb_k tspc_div2
Xbuf_k vdd 0 n0_k clk_k clk_buf
Cadc_k clk_k 0 20f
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
.ic v(p0_r)=0 v(p1_r)={vdd} v(p2_r)=0 v(p3_r)={vdd} v(n0_r)={vdd} v(n1_r)=0 v(n2_r)={vdd} v(n3_r)=0
.ic v(p0_k)=0 v(p1_k)={vdd} v(p2_k)=0 v(p3_k)={vdd} v(n0_k)={vdd} v(n1_k)=0 v(n2_k)={vdd} v(n3_k)=0
.tran 0.1p @TSTOP@ 0 @TMAX@ uic
.save @SAVE@
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata @DATA@ @SAVE@
quit
.endc
.end
