# bbpfd: small phase errors kept the previous decision

**Seen.** Detector deck (ref and fb from PWL sources behind 200 ohm and two inverters each, one
cycle per phase error) at tt, first cut: +-5, +-20 and +-100 ps were decided right, but +-2, +-1 and
+-0.5 ps left sgn at its previous value (4 of 12 cycles wrong, then 6 of 20 when every small error
was approached from the opposite decision).

**Cause.** The mutual-exclusion element is released by rst, which came 20-25 ps after the later
request (reset delay of one minimum-length inverter, reset pulse 31 ps). At a 2 ps error the
winning grant had reached only 0.52 V through its three series pmos (nfin=2) when rst forced it
down; the decision latch's sgnb fell to 0.27 V and recovered, so the latch kept its old state.

**Fix.** Reset delay inverter at l=120n (reset pulse 58 ps at tt, 83 ps at ss 105 C, 40 ps at
ff -40 C) and mutex pmos at nfin=4. Lengthening the delay alone (l=60n, 40 ps) was not enough.
Now +-2, +-5, +-20 and +-100 ps are right at tt, ss and ff, each approached from the opposite
decision, within the 40-device budget.

**Left.** At -1 ps tt and ss still keep the previous 1 (ff is right at +-1 ps): an offset or a
hysteresis of 1 to 2 ps remains, not yet separated.
