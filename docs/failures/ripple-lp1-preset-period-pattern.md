# The ripple bench in the low-power mode: a preset 2 LSB low from an even count of a four-period pattern

**Tried:** `make ripple-sweep` on commit 91dd8ac (2026-12-22, from 10:03 UTC; schematic, tt 25 C,
`signoff sim signoff/oscsampclk.toml ripple --corner tt --at temp=25` with OSC_RIPPLE_LP=1), the
low-power points with the preset read as the low-noise mode reads it: each preset run's frequency
over an even number of p0's periods from 12 to 24 ns (phase.frequency).

**Seen:** the preset at band 2, fine 555 (kdco 0.719 MHz/LSB), and in the ripple runs the
proportional bit held at 1 from the first acting edge to the end (every decision one way), the
fine code 554 to 556, the phase error at the detector walking away from the -3 ps that the run
starts with:

| ripple | dj_pp_ps | tone_pp_ps | phase error in the measured window | TIE trend | one-core minutes |
|---|---|---|---|---|---|
| 10 MHz | 68.459 | 25.227 | -80.195 to -22.963 ps (outside the 25 ps lock window) | -0.25 ps/ns | 10.3 |
| 50 MHz | 31.506 | 11.017 | -24.467 to -4.420 ps | -0.46 ps/ns | 4.5 |

The 10 MHz point's minutes are those of a first run of the same deck on commit e4f741b
(`--corner tt` alone, which ran the rows at -40 and 105 C after it and was stopped there), whose
figures were the same to the digit. The 200 MHz low-power point was stopped in its preset runs.
A trend of -0.46 ps a ns is the DCO about 1.8 MHz fast, 2.5 fine LSB. In the low-noise mode the
same bench held the phase error within -8.8 to -1.5 ps at 50 MHz (fine 617 to 619).

**Cause:** in the low-power mode the Csw bank switches at fout/4, and p0's periods follow a
pattern of four: 239.6, 240.5, 234.5 and 231.1 ps at fine 256 (the preset run of the 50 MHz
point). An even count of them is not a whole number of patterns: over 50 periods the mean read
236.567 ps, against 236.421 over 48 (12 whole patterns), and at fine 768 the two readings agreed.
The preset's code for 4 GHz then came out 555.0 where whole patterns give 556.3 (fine 557 with the
half prop unit). The low-noise mode's pattern is the fout/2 ripple, which an even count cancels.
benches/fll.py and benches/pll.py already read the low-power mode in blocks of four periods.

**Fix:** benches/loop.py calibrate_run reads the low-power mode's preset runs over whole groups of
four periods (phase.frequency(..., multiple=4)); the low-noise mode keeps the even count, so its
decks, the loop bench's and the ripple row's, are unchanged to the byte. The low-power points of
docs/ripple-sweep.md were run again with it.

Also seen on the way: the committed model parameters of tt (model/params/tt.txt) put 4 GHz at fine
593.1 in the low-power mode at band 2, the transistor preset runs at 556.3: their lp 1 periods at
25 C are interpolated in temperature from the tuning bench's -40 and 105 C runs (the lp 1 / lp 0
period ratio 1.0036 and 1.0123 there, 1.0075 interpolated), while these preset runs read 1.0102 at
fine 256 (236.42 against 234.02 ps). Not acted on here.
