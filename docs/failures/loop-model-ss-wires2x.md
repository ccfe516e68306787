# With doubled wire loads the model and the transistor loop disagreed by 39 % at ss

**Seen:** `make wires2x` (the run of commit 78e073e that docs/wires2x.md names; cwire 0.3 fF),
loop bench at ss: the transistor loop settled (54.3 ns) and held lock (345.7 ns), but its step
response and the model's on the same step differed by 39.3 % (row model_agreement, at most 20 %):

| | first zero crossing | peak frequency excursion |
|---|---|---|
| transistors, 2x wires | 42.85 ns | 41.85 MHz |
| model, 2x wires | 26.02 ns | 26.32 MHz |
| transistors, wires as set (CI run of fc82a40) | 41.04 ns | 18.90 MHz |
| model, wires as set | 40.85 ns | 18.72 MHz |

The preset (band 1, fine 491 at 2x; fine 516 as set) came from the loop bench's two static-code
runs of the analog top; the DCO alone at that preset, the run the model takes its DCO from,
read a period of 250.646 ps at 2x (0.26 % from the 250 ps of 4 GHz, about 10 MHz) where it read
249.989 ps as set. At tt with 2x wires the same comparison gave 13.7 % (transistors 48.1 ns /
17.7 MHz, model 54.7 ns / 16.0 MHz; DCO alone 249.752 ps).

**Cause:** not established. Both the transistors' peak excursion (41.9 against 18.9 MHz) and the
model's start (a DCO 0.26 % off at the preset) point at a preset that lies further from 4 GHz
with doubled wires at ss than as set; whether the two static-code runs' interpolation or the DCO
deck's loads (benches/pll_dco.sp against the analog top) differ there was not run.

**Fix:** none yet; the row stands missed at ss with doubled wires in docs/wires2x.md. With the
wires as set it is met at every corner (0.9 % at ss).
