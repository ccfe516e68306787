* freq_det: frequency detector and integrator of the switched-capacitor FLL.
*   R0 from vdd into the source of the PMOS (gate vgp) holds VR across R0, so the PMOS delivers
*   I_IN = VR/R0 into vctrl; the NMOS (gate vgn) passes current from vctrl down to vs, where
*   csw_bank draws I_F = Csw*vs*fout/2. If fout is low, vs rises, the NMOS passes less than I_IN,
*   and the difference charges C1: vctrl rises and the ring speeds up. In steady state vs = Vsw and
*   fout = 2*VR/(Vsw*R0*Csw).
*
* Ports
*   vdd, vss   supply and ground
*   en         1 = run; 0 pulls vctrl to vss (the ring stops)
*   lp         1 = low-power mode: R0 doubled (PMOS switch opens)
*   vgp, vgn   from bias_r
*   vs         switched-capacitor node to csw_bank (ripple capacitor CL here); 0.134 V at 4 GHz tt
*   vctrl      control voltage to ring4 (integrating capacitor C1 here); 0.372 V at 4 GHz tt
*
* Sizes
*   Nm2 pmos_slvt, Nm1 nmos_slvt nfin=200 l=20n: the replica's devices (bias_r), weak inversion.
*   R0a, R0b 1.7 k each (ideal, rfac), PMOS bypass nfin 40 on R0b when lp=0 (same as the replica).
*   C1 1.0 pF (ideal, cfac): FLL bandwidth 48-78 MHz measured (the specification asks >= 30 MHz);
*     1.5 pF gave 50-58 MHz.
*   CL 1.0 pF (ideal, cfac), four times the Csw at 4 GHz: the vs ripple is ~25 mV; with 2 pF the
*     loop's second pole (CL with Rs||Req) was low in the low-power mode; with 1 pF no overshoot
*     above 1.4 % in any step response measured (four-period averaged frequency).
*   pull-down nmos_lvt nfin 4 and its inverter nfin 2: static.
*
* Design history
*   - C1 1.5 pF / CL 2 pF: step responses (fine +32 LSB) tt 5 GHz hp 57.5 MHz; 1.0/1.0 pF: 58-82 MHz.
*   - 6 devices.
*
.subckt freq_det vdd vss en lp vgp vgn vs vctrl
Ninp enb en vdd vdd pmos_lvt l=20n nfin=2
Ninn enb en vss vss nmos_lvt l=20n nfin=2
R0a vdd m0 {1.7k*rfac}
R0b m0 sp {1.7k*rfac}
Nlp0 sp lp m0 vdd pmos_lvt l=20n nfin=40
Nm2 vctrl vgp sp vdd pmos_slvt l=20n nfin=200
Nm1 vctrl vgn vs vss nmos_slvt l=20n nfin=200
Npd vctrl enb vss vss nmos_lvt l=20n nfin=4
C1 vctrl vss {1.0p*cfac}
CL vs vss {1.0p*cfac}
Cw_enb enb vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_sp sp vss {cwire}
.ends
