* tuning_prop: the prop unit's share of Csw, from the charge that the Csw bank draws (deck
* template of benches/tuning.py)
*
* Two Csw banks with the same code but prop (instance a: prop 0, b: prop 1), switched by one
* tspc_div2 (with the divider's three div23_cell after it, as in benches/tuning.sp) whose clock is a pulse
* at the DCO's frequency with 20 ps edges through 200 ohm; each bank's vs is held at the vs of the
* closed-loop run at the same code. The charge that each bank draws from vs over 24 clock periods
* (after 8 to settle; a multiple of the 4-period pattern of the low-power mode) is Csw_eff * vs per
* charge event; their ratio less 1 is the prop unit's share of Csw_eff. With the FLL closed the
* period is linear in Csw_eff, so the unit adds that share to the period. This reads a 1e-4 share
* to better than 1 %, where the frequency difference of two closed-loop runs scattered by 15 to
* 35 % (docs/failures/tuning-prop-step-noise.md). The fixed vs leaves out its ripple (+-13 mV
* at 4 GHz on the 16 pF of freq_det), which moves both banks' charge alike.
*   @HEADER@ @NETLIST@   the corner's models, .temp, parameters; the cells
*   @CODES@              .param lines: c_lp c_band0..2 c_fine0..9 (0/1), the bank's vs (volts) and
*                        the clock period t_ck (seconds); the figures are the two measures
.include "@HEADER@"
.include "@NETLIST@"
.options chgtol=1e-16
@CODES@

.subckt prop_dut vdd phi phib vs params: c_prop=0
Vlp lp 0 {c_lp*vdd}
Vband0 band0 0 {c_band0*vdd}
Vband1 band1 0 {c_band1*vdd}
Vband2 band2 0 {c_band2*vdd}
Vfine0 fine0 0 {c_fine0*vdd}
Vfine1 fine1 0 {c_fine1*vdd}
Vfine2 fine2 0 {c_fine2*vdd}
Vfine3 fine3 0 {c_fine3*vdd}
Vfine4 fine4 0 {c_fine4*vdd}
Vfine5 fine5 0 {c_fine5*vdd}
Vfine6 fine6 0 {c_fine6*vdd}
Vfine7 fine7 0 {c_fine7*vdd}
Vfine8 fine8 0 {c_fine8*vdd}
Vfine9 fine9 0 {c_fine9*vdd}
Vprop prop 0 {c_prop*vdd}
* en = 0 and upd held: the bank's code gates are open, so the code sources set its switch
* gates directly (this deck reads the charge drawn from vs, which the capture does not draw)
Ven en 0 0
Vupd upd 0 0
Xcsw vdd 0 vs phi phib lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 prop en upd csw_bank
.ends prop_dut

Vdd vdd 0 {vdd}
Vck ck_src 0 pulse(0 {vdd} 0 20p 20p {t_ck/2-20p} {t_ck})
Rck ck_src ck 200
Cw_ck ck 0 {cwire}
* the divider as cells/divider.sp connects its cells (ratio 16: nsel0..3 low), fb loaded by the
* gates of bbpfd's fb flip-flop (Np_xb, Nn_ub1: nfin 2 each)
Xd2 vdd 0 ck phi phib tspc_div2
Xc0 vdd 0 phi m1 0 0 f1 fb div23_cell
Xc1 vdd 0 f1 m2 0 0 f2 m1 div23_cell
Xc2 vdd 0 f2 vdd 0 0 f3 m2 div23_cell
Nfbp xb fb vdd vdd pmos_rvt l=20n nfin=2
Nfbn xb fb 0 0 nmos_rvt l=20n nfin=2
Cw_phi phi 0 {cwire}
Cw_phib phib 0 {cwire}
Cw_f1 f1 0 {cwire}
Cw_f2 f2 0 {cwire}
Cw_f3 f3 0 {cwire}
Cw_m1 m1 0 {cwire}
Cw_m2 m2 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_xb xb 0 {cwire}
Vvs_a vs_a 0 {vs_bank}
Vvs_b vs_b 0 {vs_bank}
Xa vdd phi phib vs_a prop_dut c_prop=0
Xb vdd phi phib vs_b prop_dut c_prop=1

.tran 1p {32*t_ck} 0 3p uic
.meas tran q_a integ i(vvs_a) from={8*t_ck} to={32*t_ck}
.meas tran q_b integ i(vvs_b) from={8*t_ck} to={32*t_ck}
.control
run
print q_a q_b
quit
.endc
.end
