# Ring with one shared starving footer lost its low level

Seen: the first `ring4` (four-stage pseudo-differential ring, every pull-down into one virtual-ground
node `vsn` with one vctrl footer) ran 3.6 to 5 GHz with `p0` swinging only from 0.23-0.34 V to the
supply at the points that mattered (bench `tb_ring.sh`, footer nmos_rvt nfin=8, corners tt 25 C,
ss 105 C, ff -40 C: e.g. ff -40 C 3.8 GHz, low level 0.33 V of 0.735 V).

Cause: a shared footer carries a nearly constant current, so the common source node sits at the
footer's drain voltage all the time; the ring then runs between `vsn` and `vdd`, which is supply
starving, not current starving. Grouping the stages two to a footer (0/2 and 1/3) still left the
low level at 0.2-0.34 V.

Fix: one footer per stage (the stage's two inverters share it). Between the stage's transitions the
footer's current stops and its drain falls to vss, so the outputs reach 0.01-0.07 V at every corner
from 1.5 to 9 GHz. It costs four footer devices instead of one; the band footers follow the same
split (two per stage, one switch per band bit shared by all stages).
