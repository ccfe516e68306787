* pll_dco: the DCO at 4 GHz in one bias mode, three copies from one start (a template:
* benches/pll.py fills its fields). Copy a: the preset code (fine F, prop 0) with every block
* on its own supply source (bias_r, freq_det, csw_bank, ring5, the divider, clk_buf, bbpfd), for
* the supply currents and the frequency at F; copy b: fine F, prop 1 (the prop unit, from the
* period difference b - a); copy c: fine F + DF, prop 0 (the fine gain, and the FLL's step
* response from the difference c - a, since both start from the same state). Each copy has its
* own bias_r (one shared bias would couple the copies through its gate nodes). Copy a has the whole divider (tspc_div2 and the three 2/3 cells
* at N = 16) into bbpfd, and clk_buf with the 20 fF ADC load; b and c have tspc_div2, the chain's
* first cell (q's load; its modulus input low, so it divides by 2) and clk_buf with its load.
* (With a 0.5 fF capacitor for the chain in b and c, b - a read 0.083 ps where the prop unit is
* ~0.03 ps: q's load moves the switching phases and so the frequency by ~1e-4, and the copies
* must present q the same load.) Every code line is a static
* level through 1 kohm (the logic's driver); the reference is 250 MHz with 30 ps edges through
* 200 ohm.
.include "@HEADER@"
.include "@NETLIST@"
.options chgtol=1e-16
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_det vdd_det 0 {vdd}
Vdd_csw vdd_csw 0 {vdd}
Vdd_ring vdd_ring 0 {vdd}
Vdd_div vdd_div 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}
Vdd_pfd vdd_pfd 0 {vdd}
* bias mode and enable, shared by the three copies
Ven_drv en_drv 0 {vdd}
Ren en_drv en 1000
Vlp_drv lp_drv 0 @LP_LEVEL@
Rlp lp_drv lp 1000
* the logic's code-update flag, held: each copy's code is static, and its bank's code gates start
* holding it (the .ic below), as en = 0 leaves them in the product
Vupd_drv upd_drv 0 0
Rupd upd_drv upd 1000
Cw_en en 0 {cwire}
Cw_lp lp 0 {cwire}
Xbias vdd_bias 0 en lp vr vsw vgp vgn bias_r
Cw_vr vr 0 {cwire}
Cw_vsw vsw 0 {cwire}
Cw_vgp vgp 0 {cwire}
Cw_vgn vgn 0 {cwire}
* copy a: every block on its own supply
Xdet_a vdd_det 0 en lp vgp vgn vs_a vctrl_a freq_det
Xcsw_a vdd_csw 0 vs_a phi_a phib_a lp @CODES_A@ en upd csw_bank
Xring_a vdd_ring 0 en vctrl_a rb0_a rb1_a p0_a p1_a p2_a p3_a p4_a n0_a n1_a n2_a n3_a n4_a ring5
Xd2_a vdd_div 0 p0_a phi_a phib_a tspc_div2
Xc0_a vdd_div 0 phi_a m1_a 0 0 f1_a fb_a div23_cell
Xc1_a vdd_div 0 f1_a m2_a 0 0 f2_a m1_a div23_cell
Xc2_a vdd_div 0 f2_a vdd_div 0 0 f3_a m2_a div23_cell
Xbuf_a vdd_buf 0 n0_a p0_a clk_a clk_buf
Cadc_a clk_a 0 20f
Xpfd vdd_pfd 0 ref fb_a sgn sgnb bbpfd
Csgn sgn 0 0.3f
Vref ref_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref ref_src ref 200
@WIRES_A@
* copies b and c
@COPIES_BC@
@IC@
.tran 1p @TSTOP@ 0 @TMAX@ uic
.save @SAVE@
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata @DATA@ @SAVE@
quit
.endc
.end
