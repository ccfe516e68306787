# Divide-by-2 went transparent on a slow ring edge: the FLL locked at half frequency

Seen: closed DCO bench (`rundco.py`, ff 105 C, band 7, fine 255, low-noise mode). With vctrl
preset at 0.38-0.42 V the loop settled at 2.846 GHz (vctrl 0.308 V); preset at 0.31 V, or started
from vctrl = 0 (a cold start), it settled at 1.378 GHz with vctrl 0.259 V, the ring's low level at
0.18 V and 60 % duty at the buffer. In that state `phi` rose and fell with every `p0` cycle
(4 rises of each in the same 3 ns): the TSPC divider passed its clock through.

Cause: at vctrl 0.26 V the ring is starved hard and its falling edges take about 300 ps with a
low level of 0.18 V. A TSPC flip-flop needs a sharp clock: on so slow an edge its clocked PMOS
and NMOS conduct together and the stages race through. Dividing by 1, the switched capacitor draws
twice the current, so the FLL holds the ring at half the frequency, exactly in the region where
the divider fails: a stable false lock. Clock NMOS of nmos_rvt alone did not remove it.

Fix: an inverter (nfin 2/2) in front of the TSPC inside `tspc_div2`, so its clocked devices see a
restored, sharp edge (the flip-flop then acts on the falling edge of `p0`). The same case then
settles at 2.829 GHz from preset 0.31 V and from a cold start, in both bias modes; tt 25 C and
ss -40 C cold starts settle at 4.016 and 5.379 GHz. It costs 13 devices against the 12 planned.
