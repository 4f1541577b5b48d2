# SFDR: the channel's and the core's sign-offs differ by the bench's input inverters

## Runs

The sfdr deck read 56.6 dB at ss_cold in the channel's sign-off and 51.8 dB in the core's, and 65.3 against 71.4 dB at tt, on the same extracted core (CI on a clean clone of commit 7429f29, 2026-12-20, as in earlier CI runs). The two run decks differ only in how the other blocks are included, and the cell netlists differ only in `sg13g2_inv_1`, the kit inverter through which the bench drives CHIP, BANK, DUMP, GATE and RST_N: the channel's configuration takes its schematic (two transistors, the model's default `pre_layout=1`), and the core's the kit's extracted standard cell (`pre_layout=0` and six wire capacitors of 0.07 to 0.22 fF). The core subcircuits are the same line for line.

Two ngspice runs on copies of the channel's ss_cold deck from that CI run, one thread each, same `.spiceinit` (2026-12-20):

| Deck | SFDR | Third harmonic | Bank image | Carrier |
|---|---|---|---|---|
| as in the channel's sign-off | 56.6 dB | -56.6 dBc | -60.0 dBc | -1.00 dBFS |
| the same with the extracted `sg13g2_inv_1` | 51.8 dB | -51.8 dBc | -70.2 dBc | -0.99 dBFS |

## Cause

The input inverters' model. Swapping that one subcircuit gives the core's sign-off figures to the last digit, so nothing else between the two configurations moves the SFDR. Which of the five inputs matters (CHIP into the chopper phases is the likely one) and through which edge (rise time, delay against BANK and DUMP) is not yet isolated.

## Fix

None yet. Both readings meet 48 dB. The channel's third harmonic and image depend by about 5 dB on how the chip and window inputs are driven, so the datasheet must state the drive that its SFDR assumes, and the input that carries the sensitivity is to be found with one run per inverter. Listed in `signoff/pending`.
