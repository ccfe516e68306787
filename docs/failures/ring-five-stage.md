# Five-stage ring without end crossing: ring4's Cl made it 17 % slower

**Why a new ring:** ring4 (four pseudo-differential stages closed crossed at the end) had a stable
latched state, every p_i equal to its n_i and the stages alternately high and low: its common mode
sees four inversions (docs/failures/ripple-cold-ring-start.md). No pair size removed it at the
vctrl where the FLL takes a stopped ring (0.69 V). cells/ring5.sp closes each of its two rings of
five inverters on itself, so the common and the differential mode both see five inversions and
the ring has no stable DC state.

**Tried (scratch decks, schematic, 2026-12-21: the ring with tspc_div2 on p0 and clk_buf into
20 fF on n0, vctrl held, rband=1, 4 ns from the ten-phase start pattern, read over the last 2 ns;
not a bench of the project):** five of ring4's stages, every size as in ring4, and the ideal load
Cl at 0.5 fF (ring4's), 0.3 fF and 0.2 fF a node. GHz at vctrl 0.34 / 0.37 / 0.40 / 0.43 V:

| corner | Cl 0.5 fF | Cl 0.3 fF | Cl 0.2 fF (kept) | ring4 (its header, 2026-12-20) |
|---|---|---|---|---|
| tt 25 C | 2.04 / 3.41 / 4.94 / 6.24 | 2.32 / 3.91 / 5.65 / 7.11 | 2.50 / 4.21 / 6.09 / 7.64 | 2.46 / 4.12 / 6.00 / 7.64 |
| ss -40 C | stop / 1.73 / 3.24 / 4.75 | stop / 2.00 / 3.78 / 5.52 | stop / 2.17 / 4.12 / 6.00 | stop / 2.07 / 3.90 / 5.79 |
| ss 105 C | 2.43 / 3.41 / 4.31 / 4.91 | 2.82 / 3.95 / 4.97 / 5.64 | 3.07 / 4.29 / 5.38 / 6.10 | 2.95 / 4.15 / 5.28 / 6.05 |
| ff -40 C | 1.55 / 3.18 / 5.27 / 7.42 | 1.72 / 3.55 / 5.93 / 8.35 | 1.83 / 3.78 / 6.33 / 8.91 | 1.87 / 3.82 / 6.36 / 9.04 |
| ff 105 C | 3.98 / 5.36 / 6.70 / 7.71 | 4.47 / 6.02 / 7.50 / 8.61 | 4.76 / 6.41 / 7.98 / 9.14 | 4.85 / 6.53 / 8.20 / 9.49 |

At 0.47 V, ss 105 C: 5.31 / 6.10 / 6.58 GHz at Cl 0.5 / 0.3 / 0.2 fF.

**Cause:** a fifth stage adds a fifth delay to the period at the same stage delay: 4/5 of the
frequency at a given vctrl, about 17 % less as run. With Cl 0.5 fF the fastest band (5.18 GHz at
ss -40 C, about 5.2 at ss 105 C) would need vctrl near the detector's window's top (about
0.47 V at ss 105 C), where the ring's gain has fallen. Cl 0.3 fF still ran 3-9 % slower than
ring4 at every point, so every vctrl that the FLL and the benches' presets (benches/tuning.py,
dco_closed.py, loop.py) expect would have moved by 5-10 mV.

**Kept:** Cl 0.2 fF a node: the frequency against vctrl within 6 % of ring4's at every point of
the table (0-2 % faster at tt, 1-6 % faster at ss, 0.5-4 % slower at ff), so the presets stay
where they were. The footer width was not changed: a wider footer moves the vctrl needed at every
point, the slowest point at ff 105 C (band 7, fine 1023) toward the window's bottom. The junction
load on each ring node (about 0.17 fF, cells/ring5.sp) is now nearly as large as the ideal Cl.
What the ring's noise does with the smaller node capacitance is in the model bench's figures
(cells/ring5.sp's runs: at tt the jitter estimates 3.1097 ps in the low-noise mode and 4.3557 ps
in the low-power mode, against 3.101 and 4.3902 ps on ring4 in the CI run of 14e63d6).

**Start (same decks):** from every node at 0 V, every ring and stack node at vdd, and ring4's
latched pattern (p_i = n_i, alternating; exact and with 10 mV of offset) at vctrl 0.69 V, and the
first three at 0.37 V, at tt, ss and ff, -40 and 105 C (42 runs): the ring ran at every point,
p0 and n0 in antiphase (correlation over the last 2 ns -0.93 to -0.996). cells/ring5.sp has the
figures.
