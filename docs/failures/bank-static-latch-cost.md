# A static latch for each code bit of the Csw bank made every DCO deck 1.9 times dearer (not kept)

**Why it was tried:** the bank's coherent capture (cells/csw_bank.sp, "code capture") loads all
eleven latched bits (fine0..9 and prop) at once, in one discharge phase, 2 to 3 phi periods after
the logic's upd flag toggles. The first build held each bit in a static C2MOS latch: a clocked
inverter from the pin, a clocked inverter fed back from the output, and an output inverter sized
for the bit's switch gate (nfin 8 / 4 / 2 for fine9 / 8 / 7, 1 for the rest). Ten devices a
bit, 110 in all, and the bank grew from 49 devices to 214.

**Seen** (scratch decks, schematic, 2026-12-22):
- The capture worked in the DCO-closed deck (benches/dco_closed.sp, fine 511 <-> 512 with upd).
  The runs were tt 25 C at 4.07 GHz, ss 105 C at 4.02 and 5.16 GHz, ff -40 C at 3.83 GHz, and
  tt in the low-power mode. In every run each bit changed at one ld inside one p2.
- Cost: the start-up bench's latched deck (startup_latched.sp at tt: the DCO, the divider and
  the buffer) was run twice side by side on one machine load, once with the old bank and once
  with this one. It took 20.5 and 38.7 s of one core, for 2983 and 2952 time points: 1.9 times
  the time a point. The deck went from 257 devices to 422.
- Scaled by that ratio, the benches that hold the bank (tuning, pushing, fll, model, loop,
  ripple, startup, and the fault on the model bench: about 214 one-core minutes in the CI run of
  34fdf18) would take about 190 minutes more. That puts `.ci/run` near 70 minutes of wall time,
  against the aim of 75. This is an estimate from the ratio, not a run.

**Cause:** in these decks the time a point grows with the number of devices. The transistor
model is evaluated for every device at every point, including the 110 latch devices that switch
once a reference cycle.

**Fix:** the bit's switch gate holds the bit. One rvt transmission gate a bit, open while ld, is
22 devices in all, and the bank has 126. The gate is a dynamic store that is refreshed at every
load, once a reference cycle while en is 1. Between loads the pin holds either the stored bit or
the bit about to be loaded, so leakage pulls the gate only toward the next word. Through the off
rvt gate at ff 105 C, with 0.735 V across it, a 0.2 fF gate node drifted 40 mV in 1 ns and 53 mV
in 4 ns (lvt: 63 and 134 mV). The switch's threshold is about 0.3 V. The same side-by-side deck
took 23.3 and 29.4 s of one core (2982 and 2864 points): 1.3 times the time a point. Each bit
changed inside one p2 in the same scratch decks as before, and fine9's gate reached mid-swing 27
to 29 ps after ld rose.

**Not run:** the static latch in any bench other than these scratch decks, and its power.
