* oscsampclk_analog: every analog block of oscsampclk, the 20 fF ADC clock load, and the digital
* pins that the logic drives. A level above the leaf cells: it only instantiates them (the decks
* include the leaf cells, cells/dco.sp and cells/divider.sp).
*
* Ports
*   vdd vss          supply and ground
*   ref              reference clock at the detector (250 MHz)
*   fb               divider output at the detector (for probing)
*   sgn              detector decision to the logic: 1 = feedback lags (speed up)
*   clk_adc          the ADC sampling clock, into its 20 fF load
*   en lp rband0..1 band0..2 fine0..9 prop   codes from the logic (oscsampclk_ctrl)
*   upd              the logic's code-update flag, to csw_bank's capture (cells/csw_bank.sp)
*   nsel0..nsel3     divider ratio (static strap): chain ratio 8 + 4 nsel2 + 2 nsel1 + nsel0 with
*                    nsel3 = 0, 4 + 2 nsel1 + nsel0 with nsel3 = 1; N is twice the chain ratio
*
* Connections: the ring's p0 clocks the divider (whose TSPC divide-by-2 makes phi/phib for the
* Csw bank and fout/2 for the 2/3 chain); the ring's n0 and p0, its complement, both drive the
* output buffer, which makes the ADC clock from their crossing (cells/clk_buf.sp: one input chain
* on each, and on n0 a replica of tspc_div2's input inverter, so that the two sides of the stage
* carry the same gates); fb and ref meet in bbpfd.
* The 20 fF ADC clock load is the ADC's input, not the IP's: it is not scaled by cfac.
.subckt oscsampclk_analog vdd vss ref fb sgn clk_adc en lp rband0 rband1 band0 band1 band2
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 prop nsel0 nsel1 nsel2 nsel3 upd
Xdco vdd vss en lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 prop
+ rband0 rband1 phi phib p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vctrl vs upd dco
Xdiv vdd vss p0 nsel0 nsel1 nsel2 nsel3 phi phib fb divider
Xpfd vdd vss ref fb sgn sgnb bbpfd
Xbuf vdd vss n0 p0 clk_adc clk_buf
Cadc clk_adc vss 20f
* wire loads on the nets of this level; ring5 carries its own phases' wire loads
Cw_phi phi vss {cwire}
Cw_phib phib vss {cwire}
Cw_sgnb sgnb vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vs vs vss {cwire}
Cw_ref ref vss {cwire}
Cw_fb fb vss {cwire}
Cw_sgn sgn vss {cwire}
Cw_clk_adc clk_adc vss {cwire}
.ends oscsampclk_analog
