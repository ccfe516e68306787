# A stopped ring parked p0 near tspc_div2's trip: the bank drained vs while en was low, and the start after 2 ns low took over 7 ns

**Seen:** the startup bench at ss -40 C (`signoff sim startup --corner ss --at temp=-40`,
schematic, 2026-12-23) on the stacked FLL devices (docs/failures/pushing-5ghz-ss.md, both 4800
over 1600 and 3200 over 1600 fins) read no_start 1: after the en low of 2 ns (8 to 10 ns) the
ADC clock was not settled at its window's end, its last 2 ns's halves 3.986 and 4.040 GHz. The
single devices of before read 0.725 ns for the same case. In the chain deck (the bench's, cut to
13 ns, more nodes saved) vs fell from 0.095 to 0.057 V while en was low, where it held at 0.0995
V on the cells before, and at the en rise vctrl fell from 0.400 to 0.377 V while the detector
recharged CL, then climbed back with the FLL's time constant (about 2 ns at ss -40 C).

**Cause:** with en low ring5's footer switch opens and the ring stops, but a node whose own input
is high has neither its pull-up nor its pull-down on and keeps whatever charge it had: p0 sat at
0.22-0.36 V (0.39-0.55 V on the cells before, a matter of the ring's phase when en fell). clk_buf
keeps oscillating with its inputs still (its AC-coupled self-biased chains: clk_adc swung rail to
rail at about 2.8-3.3 GHz with the ring stopped, on both cells) and kicks p0 through its input
coupling; near tspc_div2's trip that toggled the divider, phi kept switching csw_bank (0.25 mA
from its supply) and the bank drew vs down with the detector off. On the cells before, p0 lay
above the trip and phi stayed still, so the same free-running clk_buf did no harm there.

**Fix (on the trial's cells, not landed with them: docs/failures/pushing-5ghz-ss.md):** ring5 pulls p0 and n0 to vdd while en is low (Npk0, Nnk0: pmos_lvt nfin 1, gate en; off
with en high, one fin of drain on each node). The same 13 ns deck then held p0 and n0 at
0.64-0.69 V and phi still, vs within 3 mV, vctrl within 2 mV, and the clock ran at 3.898 GHz in
the first ns after the en rise against 4.021 GHz settled (3.1 %). The startup bench on the
mended cells (signoff sim, schematic, 2026-12-23): no_start 0 at every point, t_run_ns 5.336 /
5.076 at ss -40 / 105 C, 3.996 / 3.936 / 4.053 at tt 25 / -40 / 105 C, 3.874 / 3.212 at ff -40 /
105 C.

**Not mended on main:** main's ring5 has no such pull-up (the single FLL devices' runs parked p0 above the trip), and clk_buf still oscillates on its own while the ring is stopped (the ADC clock
runs at about 3 GHz with en low). No row asks for a still clock with the PLL off, and nothing of
it reaches the FLL now that p0 is held; it is recorded here and not changed.
