# The preset runs started nearer their settled state took as long to settle

**Seen:** the two preset runs (benches/loop.py calibrate; the loop and ripple benches both make
them) are 14 ns each, at a 3 ps largest step, about 60 s of one core a run. The first starts
every corner from vctrl = vdd / 2 and vs = vdd / 5. The second starts from the first's settled
vctrl and vs. Both read the frequency over 7-14 ns. A start nearer the settled state was tried,
to read the frequency sooner and shorten the runs.

**Runs:** tt, band 2, the bench's decks as scratch runs (schematic, one thread, 2026-12-21). The
period of p0 in 1 ns blocks, an even number of periods each:

| run | start | 1-2 ns | 3-4 ns | 5-6 ns | 6-7 ns | 7-8 ns | settled (7-14 ns) |
|---|---|---|---|---|---|---|---|
| fine 256, the bench's | vctrl 0.350 V, vs 0.140 V | 306.7 ps | 232.0 | 233.2 | 234.09 | 234.34 | 234.376 ps |
| fine 256 | its own settled state: vctrl 0.3724 V, vs 0.1343 V | 279.6 | 232.5 | 233.8 | 234.25 | 234.38 | 234.361 |
| fine 768, the bench's | fine 256's settled vctrl and vs | 293.5 | 254.1 | 256.6 | 256.82 | 256.92 | 256.907 |

A fourth run had one deck for both codes: fine 256, then fine9's driver stepped at 8 ns, so that
fine 768 started from fine 256's running state with every node set. It read 254.7, 257.0, 257.2
and 257.0 ps at 10-14 ns: the FLL's step response overshoots. Over 12-16 ns it read 257.02 ps,
0.11 ps from the separate run's settled 256.91.

**Cause:** the start transient does not come from how far vctrl and vs start from their settled
values. Under `uic` every other node starts at 0 V (the bias, the detector, the bank, the
divider), and the ring starts from a static pattern. In the first nanosecond the FLL is pulled
off:
- vctrl fell from its start by 9 mV (its own settled state) and 13 mV (fine 768);
- the period was 280 to 307 ps.
The FLL then takes about 7 ns to come within 0.02 ps. A code step in a running loop takes as long.

**Kept:** the preset runs as they were: 14 ns each, the first from vdd / 2 and vdd / 5. A shorter
window would also move the presets themselves:
- At tt the preset's code plus PROP_LSB / 2 is 611.435, 0.065 LSB from where it rounds to 612.
- The run from the settled state read 0.015 ps (64 ppm) faster over 7-14 ns, about 0.3 LSB.
- The ripple bench starts at its tracking gains from this preset. There a preset 1 LSB off
  (175 ppm) makes the phase walk (docs/failures/ripple-dj-supply-pushing.md, ss at -40 C).
