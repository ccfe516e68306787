# On the stacked FLL devices the tuning bench's runs do not settle: vctrl falls by tens of mV at the start

*A trial on bias_r and freq_det that was not landed: its cells, its figures and why it was not landed are in "The FLL's devices as stacks: pushing 0.036 %/% at worst, not landed" (fll-stacks-not-landed.md). The cells of main are the single devices.*

**Seen:** the tuning bench at ss and ff (signoff sim tuning --corner ss and --corner ff,
2026-12-22, schematic; bias_r and freq_det with the detector's and replica's devices as stacks of
nfin 12000 over 4000, the Rsw switches of nfin 4096 / 2048, the lp inverter of nfin 8) met every
row, but 14 / 14 / 16 / 12 of its closed-loop points at ss -40 / ss 105 / ff -40 / ff 105 C were
not settled within its 0.2 % (the window's halves), drifting by up to 1.72 / 1.42 / 1.84 / 1.64 %;
the CI run of d73113a on the cells before had 0 / 0 / 2 / 0, drifting by at most 0.11 / 0.09 /
1.11 / 0.17 %. range_high read 5.1543 GHz at ss 105 C (5.2572 before) and 7.0499 at ff 105 C
(7.1927), the band-0 fine-0 runs still rising.

**Run:** a copy of the bench's deck of ff 105 C band 0 fine 0 (preset vctrl 0.3834 V, 4.5 ns):
vctrl fell to 0.3581 V in the first 10 ps and to 0.3465 V by 0.2 ns, and p0 ran at 5.867 /
6.566 / 6.927 / 7.098 GHz over its four whole ns; the same deck on the cells before held vctrl
within 5 mV of the preset and ran at 7.121 to 7.201 GHz. With the stacks' inner nodes (p2, n1 in
freq_det, pm, nm in bias_r) given their operating points by .ic the run moved by less than 0.05 %
(5.870 / 6.564 / 6.927 / 7.098 GHz).

**Cause (likely, not isolated):** the charge of the larger devices' own internal nodes, which
start at 0 V under uic and which no .ic line reaches, against C1 (16 pF): the four FLL devices
hold 16000 fins a stack against 3200 before, with 300 fF of junction on vctrl against 80.

**Fix:** none on these cells yet. To try: the tuning bench's start with the FLL's devices at their
operating point (a short DC-held start before the run), or its runs longer; until then its band
ends' figures on these cells come from unsettled runs.
