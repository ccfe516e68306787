# Ring with NMOS-only cross-coupling did not oscillate

Seen: `ring4` variants with per-stage footers whose p/n coupling was only a cross-coupled NMOS pair
(nfin 1 or 2, sources on the stage's starved node) gave no oscillation at any corner or vctrl
(bench `tb_ring.sh`, tt 25 C, ss 105/-40 C, ff -40/105 C, vctrl 0.30-0.45 V): the frequency measure
found no edges.

Cause: the four-stage pseudo-differential ring has a common-mode latch state (p_i = n_i along the
ring). An NMOS latch on the starved node is too weak against the main inverters to forbid that
state, so the ring settled into it.

Fix: a cross-coupled PMOS pair per stage (nfin 2, l 40 nm, against main inverters of nfin 3) on the
unstarved supply side. The ring starts from the preset at every corner, keeps p_i and n_i
complementary, and crosses them at 50.0 % duty.
