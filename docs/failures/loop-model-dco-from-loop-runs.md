# The loop model's DCO read from the transistor loop's own runs moved model_agreement by up to 2.8 points

**Seen:** the loop bench's DCO-alone run is about a tenth of the bench. It is the three-copy
pll_dco.sp deck at the loop's preset (benches/pll.py main_loop, 14 ns, read from 9 ns) and took
170 / 147 / 213 s of one core at tt / ss / ff here. The bench already makes two other kinds of
run at the preset: the two preset runs (benches/loop.py calibrate: the analog top with its codes
held at fine 256 and 768, prop 1) and the preset-phase run (the loop deck itself, the logic
holding the preset, prop 1, 24 ns). Taking the model's period at the preset and its fine step from
those runs was tried, with the rule that model_agreement must stay within one point of its value
with the DCO-alone run at every corner.

**Runs:** the bench's own decks as scratch runs (the preset runs, the preset-phase run and the
DCO-alone deck; schematic, one thread, 2026-12-21). The 400 ns loop run was not repeated.
model_agreement was recomputed offline (benches/pll.py model_error_pct) on the transistor figures
of the CI run of 3cab047 as the README gives them: first zero crossing 48.0 / 44.3 / 46.6 ns,
peak excursion 17.3 / 18.4 / 16.6 MHz, steps 143.46 / 144.96 / 142.32 ps. With the DCO-alone
run's figures this gives 7.02 / 3.10 / 3.11 %, against the run's 7.092 / 3.185 / 3.091 (the
rounding of the transistor figures). The periods below are at the preset code with prop 0, as
the model takes them; "preset phase" is the ADC clock's mean period over 12-24 ns (an even number
of periods) less the corner's prop unit from model/params (0.0370 / 0.0434 / 0.0314 ps).

| corner, preset | DCO alone: period, fine step | preset phase + preset runs' step | model_agreement | preset runs' interpolation | model_agreement |
|---|---|---|---|---|---|
| tt, band 2 fine 611 | 249.9872 ps, 0.04317 ps | 249.8723 ps, 0.04400 ps | 7.02 -> 6.51 % | 249.9620 ps | 5.97 % |
| ss, band 1 fine 530 | 249.9492 ps, 0.04966 ps | 249.9464 ps, 0.04961 ps | 3.10 -> 2.81 % | 249.9814 ps | 5.62 % |
| ff, band 4 fine 216 | 250.0569 ps, 0.03845 ps | 249.9917 ps, 0.03799 ps | 3.11 -> **5.90 %** | 249.9873 ps | 6.32 % |

Two more readings were tried:
- The DCO-alone period with the preset runs' step gave 8.50 / 3.04 / 3.29 %.
- The same deck without copy b gave 249.9618 ps and 0.04390 ps at tt (copy b is the prop 1 copy;
  the loop bench takes the prop unit from model/params). That is 5.76 %, and it cost 115 s of one
  core against 170 s.

**Cause:** the figure is very sensitive to the model's period at the preset. At tt, 0.02 ps (80
ppm) moves it by about 1.5 points; a 2 % larger fine step moves it by 1.5 points. The readings
do not agree to that precision:
- The loop's own deck at the preset runs 0.115 ps (tt) and 0.065 ps (ff) faster than the DCO
  alone. At ss the two agree (0.003 ps).
- Its 4 ns blocks wander by 0.05 ps at tt and ff (0.005 ps at ss), so the figure also depends on
  the window: from 10 to 18 ns the ff figure reads +1.7 to +5.0 points.
- The straight line through fine 256 and 768 misses the DCO alone's period at the preset by 0.025
  to 0.070 ps.
- Taking one copy out of the DCO-alone deck moved its own reading by 0.025 ps (100 ppm), through
  the time steps that the copies share.

So one point of model_agreement is about the numerical spread of any one reading of the period.
Which reading is the right one was not settled. The loop's own deck is the DCO the transistor
loop runs on, and it brought the model's zero crossing nearer at tt (49.06 against 48.0 ns) but
further at ff (48.35 against 46.6 ns).

**Kept:** nothing of the model's input. The loop bench still runs the DCO alone at the preset,
three copies, 14 ns, read from 9 ns. Its records give both readings with prop 1 in each run:
- loop_preset.txt: the preset-phase run's period (benches/loop.py preset_period,
  tests/test_loop_bench.py);
- loop_model.txt: copy b's period and the preset-phase run's.
The bench's runs of 2026-12-21 (preset-phase run 22 ns, read over 12-22 ns) read the DCO alone
at 250.0228 / 249.9854 / 250.1205 ps, and the loop's own deck at 249.9101 / 249.9891 / 250.0344
ps, at tt / ss / ff.
