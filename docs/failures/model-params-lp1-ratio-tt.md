# The committed tt parameters put the low-power mode's 4 GHz code 36 LSB above the transistors'

**Seen:** `make ripple-sweep` (docs/ripple-sweep.md, tt 25 C, schematic, 2026-12-22) presets the
loop in the low-power mode from that mode's own preset runs on transistors (benches/loop.py
calibrate, lp 1): band 2 fine 557 for 4 GHz. The committed model/params/tt.txt gives 593.1 there
(t0_ps_lp1_band2 and tfine_ps_lp1_band2), 36.1 LSB higher. In the low-noise mode the two agree
(618 against 618.1). Read as a ratio of the low-power to the low-noise period at one code, the
parameters give about 1.0075 and the transistor presets about 1.0102.

**Where the parameters come from:** model/make_params.py reads the tuning bench, which at tt runs
at -40 and 105 C only, and interpolates linearly in temperature to 25 C; the low-power rows exist
at the 4 GHz band, and the other bands take lp 0's periods times that band's ratio. The tuning
bench reads a period over an even count of p0's periods; in the low-power mode those follow a
pattern of four (the bank switches at fout/4), which biased the ripple bench's preset by 2 LSB
until it read whole groups of four (docs/failures/ripple-lp1-preset-period-pattern.md). Whether
the tuning bench's lp 1 rows carry the same bias, and how much of the 36 LSB is the temperature
interpolation, was not run.

**What it moves:** the loop model's low-power rows and the logic bench's mode switch run on these
parameters: the logic bench's step at a change of lp is 615 -> 594 (21 LSB, as its case sets it; not run again here), against about 61 LSB
on transistors (the sweep's two presets, 618 and 557). The self-checking bench passes, but it
passes a step a third of the transistors'.

**Fix:** none yet. To try: the tuning bench's lp 1 reading over whole groups of four periods, and
a low-power run at the corner's own temperature at tt (25 C), then make params; then the logic
bench's mode switch at the transistors' step. This belongs with the bias in steps, whose steps
each need their code shift from the same kind of figure.
