# 5 mV of 50 MHz supply ripple gave twice the deterministic jitter allowed

**Seen:** the ripple bench (benches/ripple.py: the whole transistor loop with the logic
co-simulated, locked from a locked preset at the tracking gains, 5 mV amplitude of 50 MHz on the
analog top's vdd, the ADC clock's TIE over two ripple periods after one period of settling) read,
against the row's 30 ps:

| corner | dj_pp_ps | tone_pp_ps | TIE's phase against sin(2 pi 50 MHz t) | phase error at the detector |
|---|---|---|---|---|
| tt | 60.94 | 59.96 | -17 degrees | -30.9 to +26.0 ps |
| ss | 63.44 | 59.75 | -28 degrees | -3.7 to +53.6 ps |
| ff | 55.76 | 53.26 | -11 degrees | -16.7 to +35.4 ps |

Nearly all of it is the ripple's tone: what the fitted tone, offset and trend leave is 1.3 to 2.5 ps
peak-to-peak. No cycle slipped, the fine code stayed within 1 LSB of the preset, and the
feedback at the detector carries the same modulation (52 to 57 ps peak-to-peak), so it is the
ring's phase and not the output buffer's delay. The phase error left the loop bench's 25 ps lock
window at every corner. The bang-bang loop (2 to 6 MHz) does not act at 50 MHz.

**Cause (a reading of the figures, not a separate run):** a TIE of 27 to 30 ps amplitude at
50 MHz is a frequency swing of 0.84 to 0.94 % for a supply swing of 0.68 to 0.75 %: more than one
percent of frequency for one percent of supply, against the 0.133 %/% that the pushing bench reads
with the FLL settled. The TIE's phase fits a ring whose frequency falls as vdd rises, seen through
a first-order high-pass at the FLL's bandwidth (fll bench, low-noise mode: 207, 113 and 239 MHz at
tt, ss and ff): such a high-pass puts the TIE at -atan(50 MHz / bandwidth), which is -13.6, -23.9
and -11.8 degrees. So the FLL removes the ring's supply sensitivity at low frequencies only; at
50 MHz it passes about 50 MHz / bandwidth of it (0.2 to 0.4), and the TIE's amplitude is about
the ring's own pushing times the ripple over 2 pi times the FLL's bandwidth. Not run: the ring's
supply sensitivity with the FLL open, and the ripple on bias_r's outputs.

**Fix:** none made; the cells are unchanged and the row (a stretch row) stands unmet. Halving the
TIE needs half the ring's own supply sensitivity at 50 MHz (for example a filtered or regulated
supply for ring4 and freq_det) or twice the FLL's bandwidth.
