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
*   vs         switched-capacitor node to csw_bank (ripple capacitor CL here)
*   vctrl      control voltage to ring4 (integrating capacitor C1 here)
*
* Sizes (16 times the earlier 65 uA detector: resistors / 16, devices and capacitors x 16, so
*   every node voltage, the loop's time constants and its bandwidth stay where they were and the
*   current is 1.02 mA in the low-noise mode, 0.61 mA in the low-power mode at tt 25 C, 4 GHz)
*   I_IN ~1 mA: the paper's switched-capacitor phase noise (Jang et al., Section III, eq. (34))
*     falls as 1/I at fixed VR and Vsw; a hand evaluation gives -83.1 dBc/Hz at 1 MHz for 1 mA
*     against -71.3 for the earlier 65 uA (4 GHz, 300 K), about 2.5 ps of estimated jitter against
*     the specification's 5 ps where 65 uA gave 8-14 ps (estimates, not simulated). 0.5 mA (8x)
*     was rejected for the low-noise mode: about what the low-power mode draws here (0.61 mA).
*   Nm2 pmos_slvt, Nm1 nmos_slvt nfin=3200 l=20n (16x 200): the replica's devices (bias_r), weak
*     inversion at 16x the current.
*   R0a, R0b 106.25 ohm each (ideal, rfac; 16x below 1.7 k), PMOS bypass nfin 640 on R0b when
*     lp=0 (same as the replica).
*   C1 16 pF (ideal, cfac; 16x 1.0 pF): the earlier 1.0 pF gave a measured FLL bandwidth of
*     48-78 MHz (the specification asks >= 30 MHz); 16x with 16x gm keeps it. 1.5 pF (24 pF now)
*     gave 50-58 MHz.
*   CL 16 pF (ideal, cfac; 16x 1.0 pF), four times the Csw at 4 GHz: the vs ripple is ~25 mV;
*     with twice that the loop's second pole (CL with Rs||Req) was low in the low-power mode;
*     with 4x Csw no overshoot above 1.4 % in any step response measured on the earlier cells.
*   pull-down nmos_lvt nfin 16 and its inverter nfin 2: static; 16 fins empty the 16 pF C1 in
*     about as long as nfin 4 emptied 1 pF (nfin 4 kept: 4x longer).
*
* Design history
*   - earlier cells, C1 1.5 pF / CL 2 pF: step responses (fine +32 LSB) tt 5 GHz hp 57.5 MHz;
*     1.0/1.0 pF: 58-82 MHz.
*   - rescaled by 16 for noise (this cell). The fll bench (benches/fll.py: a 64-LSB code step, the
*     -3 dB bandwidth of the fitted response) reads 207/119 MHz (low-noise/low-power) at tt 4 GHz,
*     113/72 MHz at ss, 239/149 MHz at ff; the least over 3.0 and 5.0 GHz and both modes is 48 MHz
*     (ss, 5 GHz, low-power), 98 MHz at tt, 137 MHz at ff. The bandwidth is higher than the earlier
*     cells' 48-78 MHz measured by a four-period-averaged step: the bench's fit differs, and it
*     moves by up to +-25 % with the step's timing in the Csw switching cycle (docs/failures).
*   - 6 devices.
*
.subckt freq_det vdd vss en lp vgp vgn vs vctrl
Ninp enb en vdd vdd pmos_lvt l=20n nfin=2
Ninn enb en vss vss nmos_lvt l=20n nfin=2
R0a vdd m0 {106.25*rfac}
R0b m0 sp {106.25*rfac}
Nlp0 sp lp m0 vdd pmos_lvt l=20n nfin=640
Nm2 vctrl vgp sp vdd pmos_slvt l=20n nfin=3200
Nm1 vctrl vgn vs vss nmos_slvt l=20n nfin=3200
Npd vctrl enb vss vss nmos_lvt l=20n nfin=16
C1 vctrl vss {16p*cfac}
CL vs vss {16p*cfac}
Cw_enb enb vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_sp sp vss {cwire}
.ends
