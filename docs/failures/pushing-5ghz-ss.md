# Supply pushing at 5 GHz at ss read 0.24 %/% on the single FLL devices; the bench had read 4 GHz alone

**Seen:** the specification's pushing row names no frequency, so it holds over the output's range,
3.0 to 5.0 GHz. benches/pushing.py read 4 GHz alone. Made to read 3.0, 4.0 and 5.0 GHz (the
figure the worst of them), on the cells of dd5f432 (single 20 nm detector and replica devices,
nfin 3200; `signoff sim pushing --corner ss --at temp=-40,105`, schematic, 2026-12-23), it read:

| point | 3.0 GHz | 4.0 GHz | 5.0 GHz | row |
|---|---|---|---|---|
| ss 105 C | 0.1269 | 0.1652 | 0.2378 | pushing (0.2): missed |
| ss -40 C | 0.1689 | 0.1836 | 0.2143 | pushing_cold (0.2): missed |

(%/%; 5.0 GHz read over 20-32 ns of 32 ns runs at a 2.4 ps largest step, the others over
8-20 ns of 20 ns runs at 3 ps.) At 4 GHz the figures are the CI run of 082dfdd's to the digit.

**The bench's own slip at 5 GHz, found on the way:** read over 8-20 ns of 20 ns runs, as at
4 GHz, the 5 GHz figure at ss 105 C was 0.2603 on those cells and 0.1568 on the repaired ones;
read over 20-32 ns of 32 ns runs, 0.2378 and 0.1317. At ss the FLL is slowest at 5 GHz: the
frequency climbed from 4.78 GHz (2-4 ns) with a time constant of about 3 ns and still rose by
0.9 MHz over the last 2 ns of a 20 ns run, and the three supplies' runs were not equally far
from settled. At ss -40 C the error had the other sign (0.0656 against 0.0756). The bench's
5 GHz runs now last 32 ns, read over their last 12 ns (SUPPLY_WINDOW_S); the window's two halves
then agree within 0.002 %/%. 2.4 against 2.0 ps at 5 GHz: 0.1317 / 0.1330 at ss 105 C, 0.0756 /
0.0760 at ss -40 C (scratch copies of the bench's deck).

**Cause:** the detector's PMOS (Nm2) and NMOS (Nm1) copy the replica's current and Vgs only at the
replica's own Vds. With the FLL closed the ring holds vctrl, so as the supply rises Nm2's Vsd
grows by about 0.7 of the step (sp follows vdd less VR's share) and Nm1's Vds falls by about
0.3 (vs follows Vsw), while the replica's diodes sit at their Vgs. The single 20 nm devices'
DIBL turns that into a current and a vs error that the loop reads as a frequency. A DC model of
bias_r and freq_det (scratch deck, not committed: vctrl held by a source, vs sunk by a copy of
Nm2's current, so that f goes as I / vs, at vdd x 0.99, 1.00, 1.01) split the 0.19 %/% at tt 25 C
into 0.08 from Nm2's current against the replica's, 0.08 from vs against Vsw and 0.02 from the
Rsw switch (Nhp, gate at the supply). At 5 GHz the ring needs its highest vctrl (0.39 V at
ss 105 C, 0.42 V at ss -40 C), which leaves Nm2 0.12-0.15 V of Vsd at ss 105 C: the model read
0.26 there at vctrl 0.39 V and 0.33 at 0.41 V, the device near the edge of saturation.
