* @TITLE@
* Start-up of the DCO with its FLL closed (template of the startup bench; benches/startup.py fills
* the @...@ fields and writes the control section).
*   The circuit is benches/dco_closed.sp's, copied in (the DCO field below) by benches/startup.py from the
*   lines of that deck between "* ---- the DCO" and "* ---- start" (the four leaf cells of
*   cells/dco.sp on their own supply ammeters, tspc_div2 on p0 and the divider's three div23_cell,
*   clk_buf on n0 and p0 into 20 fF; fb, the divider's output, is the watchdog's input), so that both
*   decks hold one circuit; the ring's cell and its phase nodes are read from that copy's Xring
*   line. Nothing in the IP is replaced: the sources below
*   (the supply, en and the static code lines) are the bench's, outside the IP.
*   Supply: one source for the DCO and its loads, ramped from sup0 * vdd (0: every node from 0 V)
*   to vdd over t_ramp, stepped to sup_step * vdd at t_step over t_sedge (the code lines stay on
*   the logic's supply, which is ramped with it but not stepped, as in the pushing bench).
*   en: from the logic's supply through 1 kohm with t_edge edges; level en0 at the start, high
*   from t_en, and low from t_f1 to t_r1, t_f2 to t_r2 and t_f3 to t_r3.
*   Static codes: each pin at level c_PIN (0 or 1) of the logic's supply through 1 kohm.
.include "@HEADER@"
.include "@NETLIST@"
* A charge tolerance of 0.1 fC, as benches/dco_closed.sp sets it.
.options chgtol=1e-16
@PARAMS@

* ---- supply: one source for the DCO and its loads, an ammeter per block ----
Vsup vdd_s 0 pwl(0 {vdd*sup0} {t_ramp} {vdd} {t_step} {vdd} {t_step+t_sedge} {vdd*sup_step})
Vi_bias vdd_s vdd_bias 0
Vi_det vdd_s vdd_det 0
Vi_csw vdd_s vdd_csw 0
Vi_ring vdd_s vdd_ring 0
Vi_div2 vdd_s vdd_div2 0
Vi_div23 vdd_s vdd_div23 0
Vi_buf vdd_s vdd_buf 0

* ---- en from the logic: high from t_en, low over [t_f1, t_r1], [t_f2, t_r2], [t_f3, t_r3] ----
Ven_drv en_drv 0 pwl(0 {vdd*sup0*en0} {t_en} {vdd*sup0*en0} {t_en+t_edge} {vdd}
+ {t_f1} {vdd} {t_f1+t_edge} 0 {t_r1} 0 {t_r1+t_edge} {vdd}
+ {t_f2} {vdd} {t_f2+t_edge} 0 {t_r2} 0 {t_r2+t_edge} {vdd}
+ {t_f3} {vdd} {t_f3+t_edge} 0 {t_r3} 0 {t_r3+t_edge} {vdd})
Ren en_drv en 1k

* ---- static code lines from the logic's supply (ramped with the supply, never stepped) ----
Vlp_drv lp_drv 0 pwl(0 {vdd*sup0*c_lp} {t_ramp} {vdd*c_lp})
Vrband0_drv rband0_drv 0 pwl(0 {vdd*sup0*c_rband0} {t_ramp} {vdd*c_rband0})
Vrband1_drv rband1_drv 0 pwl(0 {vdd*sup0*c_rband1} {t_ramp} {vdd*c_rband1})
Vband0_drv band0_drv 0 pwl(0 {vdd*sup0*c_band0} {t_ramp} {vdd*c_band0})
Vband1_drv band1_drv 0 pwl(0 {vdd*sup0*c_band1} {t_ramp} {vdd*c_band1})
Vband2_drv band2_drv 0 pwl(0 {vdd*sup0*c_band2} {t_ramp} {vdd*c_band2})
Vfine0_drv fine0_drv 0 pwl(0 {vdd*sup0*c_fine0} {t_ramp} {vdd*c_fine0})
Vfine1_drv fine1_drv 0 pwl(0 {vdd*sup0*c_fine1} {t_ramp} {vdd*c_fine1})
Vfine2_drv fine2_drv 0 pwl(0 {vdd*sup0*c_fine2} {t_ramp} {vdd*c_fine2})
Vfine3_drv fine3_drv 0 pwl(0 {vdd*sup0*c_fine3} {t_ramp} {vdd*c_fine3})
Vfine4_drv fine4_drv 0 pwl(0 {vdd*sup0*c_fine4} {t_ramp} {vdd*c_fine4})
Vfine5_drv fine5_drv 0 pwl(0 {vdd*sup0*c_fine5} {t_ramp} {vdd*c_fine5})
Vfine6_drv fine6_drv 0 pwl(0 {vdd*sup0*c_fine6} {t_ramp} {vdd*c_fine6})
Vfine7_drv fine7_drv 0 pwl(0 {vdd*sup0*c_fine7} {t_ramp} {vdd*c_fine7})
Vfine8_drv fine8_drv 0 pwl(0 {vdd*sup0*c_fine8} {t_ramp} {vdd*c_fine8})
Vfine9_drv fine9_drv 0 pwl(0 {vdd*sup0*c_fine9} {t_ramp} {vdd*c_fine9})
Vprop_drv prop_drv 0 pwl(0 {vdd*sup0*c_prop} {t_ramp} {vdd*c_prop})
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
* upd, the logic's code-update flag, held: the code is static (csw_bank's code gates are open
* while en is low, and hold the code from en's rise)
Vupd_drv upd_drv 0 0
Rupd upd_drv upd 1k

@DCO@

* ---- start: none (every node from 0 V under uic), or the ring's nodes and the FLL's state (the
* latched pattern, or the bias off: vctrl and vs at 0 V, the ring's phases at vdd) ----
@IC@

* ---- probes: .save keeps only what the bench reads ----
.save @SAVE@

@CONTROL@
.end
