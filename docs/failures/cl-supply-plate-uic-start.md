# A capacitor to vdd on the FLL's vs node lifted the preset vs at every uic start

**Seen:** with freq_det's CL split 0.36 to vdd and 0.64 to vss (commit 5f228ea, no initial
condition on either part), the ripple bench (signoff sim, 2026-12-20, schematic) read dj_pp_ps
19.68 at tt and 378.0 at ss, of which the 50 MHz tone was only 6.87 and 7.26 ps: the rest was a
drifting phase. At ss the DCO ran at 3.962 GHz through the whole ripple run against the 4 GHz
that the preset code was meant to give (the phase error at the detector 233 to 535 ps over the
measured window, the fine code within 1 LSB of the preset at the tracking gains, which cannot
take back 44 LSB); at tt the phase drifted from -30 to -11 ps.

**Cause:** the preset. Every bench starts the DCO with uic, its supplies stepped at t = 0, and vs
and vctrl set by .ic. ngspice's uic start takes each capacitor's voltage from the node voltages
at t = 0, which are 0 V for every node that .ic does not name, the supply nodes too. So CLb
started with vs - 0 across it, and the supply's step lifted vs by 0.36 CL / (CL + the bank) of
vdd: the ripple bench's preset deck at ss (band 1, fine 256) started with vs at 0.371 V for the
0.133 V set. The FLL took that charge back through the switched-capacitor current: the DCO ran at
6.04 GHz over 2-4 ns and at 4.236 GHz over 10-12 ns against 4.214 GHz once settled (CL all on vss:
4.214 GHz from 10 ns on, within 0.4 % from 6 ns). The preset reads the frequency over 7-14 ns of
two such runs, so it set a code about 1 % off.

**Fix:** CLb carries its own initial condition, ic = 0.13 V - vdd (the regulated vs at the
middle of its 0.10-0.17 V range over corners, low-noise mode), which only a uic transient reads.
The same preset deck then ran as with CL all on vss (4.2136 GHz at 10-11 ns in both; 1.97 GHz
over the first ns against 1.84). A preset vs now starts within 0.29 x (vs - 0.13 V) of where it
was set; a start with no .ic has vs at about 0.36 x 0.13 V, near the 0 V start of before. The
ripple bench's figures on the fixed cell are in docs/failures/ripple-dj-supply-pushing.md.
