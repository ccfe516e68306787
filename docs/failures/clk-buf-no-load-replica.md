# clk_buf from the n0/p0 crossing without a load replica on n0: met, the chains 0.97 points apart

**Tried (scratch decks, schematic, 2026-12-22; not a bench of the project):** cells/clk_buf.sp as
built (two chains on n0 and p0, the coupling after the first and second inverters, the output
inverter 14/12) but without the replica of tspc_div2's input inverter on n0, so that p0 carried
tspc_div2's input and chain B's, and n0 chain A's alone. The decks were the tuning bench's own
clock-point decks at the codes, presets and bias operating points of a signoff sim run of tuning
on main's cells (2026-12-22) (as in docs/failures/clk-buf-output-inverter-12-12.md), at ff 105 C, ss 105 C
and tt -40 C, 3.0 and 5.0 GHz.

| point | duty without the replica | with it | chains after inverter 1 (a1 / b1), without |
|---|---|---|---|
| ff 105 C, 3.0 GHz | 49.761 % | 50.016 % | 48.94 / 49.86 % |
| ff 105 C, 5.0 GHz | 49.826 % | 50.198 % | 48.23 / 49.18 % |
| ss 105 C, 3.0 GHz | 49.446 % | 49.838 % | 48.59 / 49.52 % |
| ss 105 C, 5.0 GHz | 49.593 % | 49.778 % | 48.56 / 49.17 % |
| tt -40 C, 3.0 GHz | 49.697 % | 50.201 % | 48.58 / 49.56 % |
| tt -40 C, 5.0 GHz | 49.984 % | 50.291 % | 48.23 / 49.13 % |

**Why not kept:** every point met 50 +- 2 %, but the two chains' duties after the first inverter
differed by up to 0.97 points (0.34 with the replica over 24 points) and at the second coupled
node by up to 0.90 (0.31 with it): p0 carried one inverter's input more than n0, so p0 was no
longer n0 half a period later, which is what the crossing relies on. The coupling hid most of
it here; the replica removes the cause at the cost of two 2-fin devices and about 0.1 % of the
ring's frequency at a code.

**Kept:** the replica (Npdn/Nndn in cells/clk_buf.sp, nfin 2/2 as tspc_div2's input inverter).
