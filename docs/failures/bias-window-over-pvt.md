# A 0.4 V reference sum left no vctrl room at ff 105 C

Seen: with the plan's VR + Vsw near 0.4 V (replica of slvt diodes, nfin 200, no level shift, R0
2 k, Rsw 2.4 k) the detector's vctrl window, [Vsw + ~70 mV, vdd - VR - ~70 mV], was
[0.26, 0.47] V at tt 25 C but [0.33, 0.45] V at ff 105 C, while the ring (per-stage footers
nmos_rvt) needs 0.27-0.36 V there for 3-5 GHz (bench `rep.sh` for the replica, `tb_ring.sh` for
the ring). The subthreshold diodes' Vgs falls by about 60 mV from -40 C to 105 C and VR + Vsw
takes all of it.

Cause: in one series branch VR + Vsw + |Vgs,p| + Vgs,n (+ level shift) = vdd, so what the diodes
give up with temperature and process goes to VR + Vsw, and the window moves against the ring,
which is fastest (needs the lowest vctrl) at ff 105 C.

Fix: a resistor level shift Rmid (1.5 k, doubled with the low-power mode) between the PMOS and
NMOS diodes and R0 1.7 k, Rsw 2.0 k. VR + Vsw becomes 0.25 V at tt (0.12 V + 0.13 V); the
level shift takes a fixed share of the supply, so the window moves less (Vsw 0.10-0.19 V over the
corners, both modes) and every corner keeps the ring's needed vctrl inside its window. The paper's
noise optimum asks for a larger Vsw; here the supply is 0.7 V, and the price is a higher noise gain
of the detector, to be carried in the noise budget.
