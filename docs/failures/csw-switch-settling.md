# Csw switches too small: low-power mode 4.6 % slower than low-noise mode

Seen: in the closed DCO bench (`rundco.py`, tt 25 C, band 3, fine 128) the low-power mode ran at
3.781 GHz against 3.962 GHz in the low-noise mode, though the bias scaled R0, Rsw and the switching
rate exactly (replica Rsw 2082 ohm against 4164 ohm, measured). The waveform of the switched node
`sw` showed the discharge through `Ns2` still at 30 mV after 100 ps and 5 mV after 220 ps
(time constant about 50 ps), and the charge from `vs` still rising after 150 ps.

Cause: the charge and discharge switches (`Ns1` nfin 40, `Ns2` nfin 24) and the band switches
(nfin 6/12/24) had 150-400 ohm against 250 fF. At 4 GHz each phase lasts 250 ps in the low-noise
mode, 500 ps in the low-power mode, so the low-noise mode moved less charge per event: an
effective Csw 4.5 % smaller, which also depends on frequency.

Fix: `Ns1` nfin 160, `Ns2` nfin 128, bit switches about one fin per fF of their capacitor
(band 32/64/128, fine7 24 ... fine3 2). The two modes then agree within 0.3 % (3.631 against
3.641 GHz in the same bench before the fixed capacitor was trimmed). The larger junctions added
about 24 fF of fixed capacitance, taken back out of `Cfix`.
