# 20 nm ring with stacked pull-downs, or stacked everything with less load, saturates at ss 105 C

**Tried (scratch deck of the ring alone with its loads: tspc_div2 on p0, clk_buf into 20 fF on
n0, vctrl held, 4 ns from the start pattern, last 2 ns read; schematic with junction geometry,
2026-12-20):**
- pull-ups and pull-downs stacks of two l=20n nfin=3, the pair one l=20n nfin=1, Cl 0.25 fF;
- every device of the old ring a stack of two l=20n (the pair nfin=2), Cl 0.2 fF.

**Seen:** where the ring is starved they ran near the l=40n ring (first: 4.21 against 3.94 GHz
at tt 25 C, 4.15 against 4.16 GHz at ss 105 C, vctrl 0.37 V), but at ss 105 C they flattened:
4.87 / 5.23 GHz (first) and 4.34 / 4.67 GHz (second) at vctrl 0.40 / 0.43 V, against 5.34 /
6.08 GHz. The first's slope there, about 12 GHz/V near 5 GHz, is half the l=40n ring's 25 GHz/V;
the FLL's bandwidth scales with it (the least figure, 48 MHz at ss 5 GHz in the low-power mode,
would have fallen towards the 30 MHz limit).

**Cause:** taking Cl down buys speed only while the load capacitor dominates the node; the
stacked pull-down in series with the footer (and the stacked pull-up) then limit the current,
and the unstarved ring at the slow supply and high temperature stays near 5 GHz.

**Fix:** single 20 nm pull-downs (nfin=3) and stacked pull-ups of nfin=4 with the 0.5 fF load
(cells/ring4.sp): 5.28 / 6.05 GHz at 0.40 / 0.43 V at ss 105 C. A single nfin=2 pull-down with
nfin=3 pull-up stacks and 0.25 fF ran 30 % faster than the l=40n ring where starved (5.20
against 3.94 GHz at tt, 0.37 V), which would move every vctrl by about 10 mV from the benches'
presets; a stacked nfin=2 pair with the chosen ring ran 10 % slower at every corner.
