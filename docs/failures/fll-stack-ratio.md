# Equal stacks of the FLL's devices left the supply pushing near 0.1 %/% at ss -40 C, and the wider Rsw switch moved every code's frequency by 3 %

*A trial on bias_r and freq_det that was not landed: its cells, its figures and why it was not landed are in "The FLL's devices as stacks: pushing 0.036 %/% at worst, not landed" (fll-stacks-not-landed.md). The cells of main are the single devices.*

**Seen:** the supply pushing bench (benches/pushing.py: the DCO with its FLL closed at each
point's 4 GHz code, vdd x 0.99, 1.00 and 1.01) read 0.1347 / 0.1607 / 0.1377 %/% at tt / ss / ff,
0.157 at tt -40 C, 0.1928 at ss -40 C, 0.1197 at tt 105 C and 0.1073 at ff 105 C (the CI run of
d73113a, schematic), against the row's 0.2 and an aim of at most 0.1 at every point. With the
FLL closed the ring holds vctrl, so the detector's PMOS Vds grows by 4.7 to 5.2 mV and its NMOS
Vds falls by 2.0 to 2.3 mV for 1 % of vdd, while the replica's diodes sit at their own Vgs; the
single 20 nm devices' output conductance turns that into a current error that the loop reads as
a frequency. bias_r's Rsw switch (Nhp, gate at the supply, about 4 % of Rsw_eff) adds its
own share.

**DC model** (a scratch deck, not committed): bias_r and freq_det at one operating point, vctrl
held by a source at each point's 4 GHz value (the pushing bench's code runs), vs sunk by a current
equal to the detector PMOS's current (through R0a), so that f is proportional to I / vs as in
fout = 2 I / (Csw vs); the supply at 0.99, 1.00 and 1.01 vdd; 2026-12-22, schematic. It reads
0.177 / 0.237 %/% at tt / ss -40 C on the cells before, 0.04 above the bench.

| detector and replica devices (each stack: drain end / source end) | Rsw switch | tt 25 C | ss -40 C | ss 105 C | ff 105 C | I at tt |
|---|---|---|---|---|---|---|
| single, nfin 3200 (the cells before) | nfin 1024 | 0.177 | 0.237 | 0.205 | 0.149 | 1.025 mA |
| two equal, nfin 6400 / 6400 | nfin 1024 | 0.104 | 0.137 | 0.130 | 0.090 | |
| two equal, nfin 6400 / 6400 | nfin 4096 | 0.089 | 0.118 | 0.107 | 0.076 | 1.014 mA |
| two, nfin 9600 / 4800 | nfin 4096 | 0.063 | 0.082 | 0.078 | 0.056 | 1.010 mA |
| two, nfin 12000 / 4000 (kept) | nfin 4096 | 0.050 | 0.065 | 0.065 | 0.046 | 0.999 mA |
| two, nfin 12800 / 3200 | nfin 4096 | 0.044 | 0.056 | 0.059 | 0.041 | 0.974 mA |
| three equal, nfin 9600 each | nfin 4096 | 0.064 | 0.084 | 0.081 | 0.056 | 1.021 mA |

The equal pair halves the stack's gds/I only (0.95 to 0.50 /V for the PMOS at tt 25 C): the
source-end device runs at about 23 mV of Vds and shields little of the drain end's DIBL. With the
drain end three times the source end's width the source end runs at 42 to 46 mV (about 1.7 kT/q)
and gds/I falls to 0.26 /V (PMOS) and 0.19 /V (NMOS) against 0.95 and 0.70, with gm/I within
1.5 % of the single device's. A third device gains less for nine times the gate; 12800 / 3200
costs 4 % of the current (the noise of the switched-capacitor FLL goes as 1/I at fixed VR and Vsw:
Jang et al., Section III, eq. (34)) and 7 mV of vs at tt.

**The Rsw switch four times wider on 125 / 250 ohm** (not kept): Rsw_eff falls by 3.8 ohm, about
3 %, so every code's frequency rose by 3.0 % at tt 25 C, 1.3 to 4.9 % over the seven points in the
DC model (on the 12000 / 4000 stacks), which would move the 4 GHz codes that the benches, the
logic's presets and the model's parameters are made from. Rsw of 128.8 / 256.9 ohm carries those
3.8 / 6.9 ohm: the frequency of each code stays within 0.02 % at tt 25 C, -1.6 to +1.8 % over the
corners.

**Cause:** the stack's shielding depends on the source-end device's Vds, which an equal pair keeps
near 1 kT/q; the switch's on-resistance is part of Rsw_eff.

**Fix:** both diodes of bias_r and both devices of freq_det as stacks of nfin 12000 (drain end)
over nfin 4000 (source end), the Rsw switches of nfin 4096 / 2048 on 128.8 / 256.9 ohm. The
bench's figures are in fll-stacks-not-landed.md. The equal stacks were not run on the
bench.

**The lp inverter left at nfin 2** (not kept): lpb, its output, drives Nhp's gate, which at nfin
4096 is 273 fF (cgg at tt 25 C) against 68 fF at nfin 1024. The startup bench at ss (signoff sim,
2026-12-22, schematic, the stacks of nfin 12000 / 4000 and the switches of nfin 4096 / 2048 with
the lp inverter of nfin 2) read no_start 1: the power-up case was not settled at its window's end
(8 ns; its last 2 ns's halves 3.927 and 3.998 GHz against 4.073 settled), and t_run_ns rose to
5.485 at ss (4.486 on the cells before), 4.740 at tt (3.608), 4.408 at tt -40 C (3.477), 5.721 at
ss -40 C (4.690), 4.609 at tt 105 C (3.431). A scratch deck of that power-up (the bench's chain
deck cut to 6 ns, more nodes saved) showed lpb at 0.27 V 0.4 ns after en rose (0.52 V on the cells
before) and at 0.56 V at 3 ns: Nlpm and Nhp stayed partly off, vgp sat about 30 mV high and vsw
13 mV low for 2 ns, and vctrl climbed at 4 mV/ns after the precharge against 7. **Fix:** the lp
inverter of nfin 8 (four times the width for four times the load); the same deck then reached
vctrl 0.3617 V at 4 ns against 0.3598 V on the cells before (0.3535 with nfin 2).
