# A fine bank retimed bit by bit split a major carry over two switching periods at tt (not kept)

**Why it was tried:** a fine-code change that switches bits of csw_bank off and on while Csw
charges from vs (phase p1), as a major carry does, draws a charge packet of the switched-off
capacitance: 511 -> 526 at ss 105 C dipped the clock by 47.5 to 48.9 MHz for one cycle, about 40 ps
of phase at 4 GHz, and not at all when the change fell in p2 (the failure note "With doubled wire
loads the loop's first code change at ss was a major carry taken in the charging phase"; the
project's pending list, bank_carry_packet). That note's scratch trial of one transmission gate a
bit, open in p2, removed the packet at ss 105 C and was run nowhere else.

**Tried:** a trial copy of the bank in which each bit of fine0..9 and prop has its own master-slave
pair clocked by the bank's switch gates g1/g2: the master open in p1, the slave in p2, so that a
bit's switch changes only while sw is held at vss. 141 devices against the bank's 49. With it, a
carry bench: the DCO with its FLL closed, the fine code stepped 511 <-> 512 (bits 0 to 8 against
bit 9) at twenty phases of phi.

**Seen** (signoff sim of the carry bench, schematic, 2026-12-21; the bench's figure in MHz):

| corner | retimed bank | bank as it is |
|---|---|---|
| ss 105 C | 0.677 MHz | 40.9 MHz |
| ff -40 C | 1.575 MHz | not recorded |
| tt | one step split the carry: a 97.8 MHz dip | not recorded |

- ff -40 C: the trial took 1.575 MHz for the bench's own scatter (0.61 MHz rms). The records show
  no test of that: 1.575 MHz is 2.6 times that rms, and once the tt runs had shown a split carry,
  a split at ff -40 C was not ruled out either.
- tt: one step arrived at the end of p1 and split the carry over two switching periods. For one
  period the bank held 1023, a word that is neither 511 nor 512, and the clock dipped by 97.8 MHz.

**Cause:** each bit's latch samples the word on its own, inside its own aperture. A change that
reaches the bits inside those apertures is taken by some bits in one period and by the others in
the next, so for one period the bank can hold a word that is neither the old nor the new one. At a
major carry that word is hundreds of LSB away from both. In lock the logic's update lands at a
fixed phase of phi (fout is N times the reference); where that phase falls against the latches'
apertures was not run. Retiming each bit is not enough: the word must be taken whole. The trial
also makes every bench that holds the bank dearer to run (92 more devices, clocked at fout/2).
How much dearer, bench by bench, is not recorded.

**Not kept** (signoff sim, schematic, 2026-12-21). The retimed bank did not go into the product.
At the time the trial's carry bench did not either; the bank (49 devices) still drew the packet,
the coherent capture was not built, and tracking across a carry with the loop locked was not run.
All three were done later (Fix, below).

**Source:** the trial ran on a branch whose commits, decks and logs are not in this repository.
Its figures are the records of these runs as the project's pending list keeps them
(bank_carry_packet) and as the trial's closing account gives them. Those records do not give:
the bank as it is at ff -40 C and at tt, the temperature of the tt runs, how the bench reads its
figure over the twenty phases, the splitting step's exact time, the runs' cost, and the retimed
bank's power.

**Fix** (2026-12-22): the coherent capture of cells/csw_bank.sp, "code capture". The logic toggles
a flag, upd, at every edge at which a code can change (rtl/oscsampclk_ctrl.sv). The bank passes
it through a synchroniser of two flip-flops on a phi-rate clock made from phib. A change window
then opens one transmission gate a bit for all eleven bits at once, inside one p2, 2 to 3 phi
periods after upd. The whole word is taken at one edge, so no bit has an aperture of its own.
A static latch a bit was tried first and not kept (docs/failures/bank-static-latch-cost.md). The
carry bench (benches/carry.py) steps 511 <-> 512 at twenty phases of phi and at the
synchroniser's aperture, at every corner, and holds the rows carry_dip and carry_bad_words. Its
figures are in signoff/oscsampclk.toml's comment at the bench and in the README.
Tracking across the carry with the loop locked, before and after the capture: docs/carry-track.md.
