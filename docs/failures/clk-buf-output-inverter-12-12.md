# clk_buf from the n0/p0 crossing: a symmetric 12/12 output inverter left the duty 2.6 points low

**Tried (scratch decks, schematic, 2026-12-22; not a bench of the project):** cells/clk_buf.sp as
built (two equal chains on n0 and p0, AC-coupled self-biased input inverters 2/2, inverters 4/4,
cross-coupled inverters 1/1 after the first and 2/2 after the second, the replica of tspc_div2's
input inverter on n0) with the output inverter at PMOS 12 / NMOS 12, the old cell's size. The
decks were the tuning bench's own clock-point decks (benches/tuning.py deck(): the DCO with its
FLL closed, the divider on p0, the buffer into 20 fF), at the codes, presets and bias operating
points of a signoff sim run of tuning on main's cells
(2026-12-22), at 3.0 and 5.0 GHz, read over the
bench's window (the last 2 or 3 ns).

| corner | duty at 3.0 GHz | duty at 5.0 GHz | the coupled node a2, 3.0 / 5.0 GHz |
|---|---|---|---|
| tt -40 C | 49.499 % | 49.118 % | 50.11 / 50.22 % |
| tt 105 C | 49.107 % | 48.578 % | 50.10 / 50.06 % |
| ss -40 C | 49.169 % | 48.639 % | 50.16 / 50.13 % |
| ss 105 C | 48.647 % | 47.585 % | 50.03 / 49.85 % |
| ff -40 C | 49.712 % | 49.401 % | 50.08 / 50.29 % |
| ff 105 C | 49.368 % | 49.133 % | 50.21 / 50.19 % |

Within 45 to 55 %, but 47.585 % at ss 105 C, 5.0 GHz lies 0.59 points inside the aim of 50 +- 2 %,
with no room for the range's widening to 5.5 GHz. The swing was 98.39 % at its least (ss 105 C).

**Cause:** the coupling did its part: at the second coupled node (a2, the output inverter's
input) the duty was 49.85 to 50.29 % at every point, the two chains within 0.31 points of each
other. The output inverter, the one stage after the coupling, rose more slowly than it fell into
the 20 fF load (its PMOS the weaker side): the output's high time was 0.2 to 2.6 points shorter
than the complement of a2's, about 0.6 ps at ff -40 C and 5.1 ps at ss 105 C, 5.0 GHz.

**Fix (kept):** the output inverter at PMOS 14 / NMOS 12 in both chains (chain B's drives only its
wire, so that a2 and b2 carry the same gates): 49.76 to 50.37 % at 2.7 (or the range's end), 3.0,
5.0 and 5.5 GHz (or the range's end) at tt, ss and ff, -40 and 105 C, in the same decks; the
figures are in cells/clk_buf.sp.
