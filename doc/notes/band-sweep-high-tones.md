# Band sweep: no carrier at -1 dBFS above 400 MHz (mended)

## Runs

`signoff sim hand/design.toml sfdr_band --corner tt --at tone_index=1,2,4,6,7` and the same at ss_cold (core extracted, other blocks schematic, commit 8313f34 with the band-sweep row added, 2026-12-20). Tones 3 and 5 (161.1 and 323.2 MHz) were not run, for time.

## Failure

| Tone | tt SFDR | ss_cold SFDR | In-run fit of the held carrier against its 356.5 mV target |
|---|---|---|---|
| 4.9 MHz | 74.4 dB | 57.3 dB | |
| 83.0 MHz | 64.4 dB | 65.7 dB | |
| 245.1 MHz | 65.4 dB | 56.0 dB | 350.2 mV at tt |
| 401.4 MHz | not measured, carrier at -12.4 dBFS | not measured, run failed | 13.4 mV at tt, 1.05 mV at ss_cold |
| 497.1 MHz | not measured, carrier at -5.6 dBFS | not measured, carrier at -7.6 dBFS | 5.3 mV at tt, 1.07 mV at ss_cold |

At 401.4 and 497.1 MHz the fit on windows 2 to 5 read the held carrier 27 to 340 times below what the tone's pattern response predicts, so the bench scaled the carrier by 27 to 339. The held carrier then stood 4.6 to 11.4 dB below -1 dBFS, and the post fails a record whose carrier is more than 0.2 dB from -1 dBFS; at ss_cold and 401.4 MHz the run stopped on a time step too small at 477 ns, with the input 339 times its nominal drive.

## Cause

The chip stream. In `benches/stimuli/band.inc` the chip source chose its pattern with a chain of ternaries in the B source (`tone_index == 1 ? v(band1) : tone_index == 2 ? v(band2) : ...`). A 40 ns ngspice run of band.inc alone, with each tone_index from 1 to 7 (2026-12-20), showed that this chain gave a chip stream that stayed at 0 for tone_index 3, 6 and 7, while each pattern source itself was right and the parameters chosen by the same chain in `.param` lines (tone, tone number and pattern response) were right. With the chips held, the quad does not chop and the window integrates the tone itself, which over 31 chips leaves a small fraction of the chopped response; that is consistent with the 27- to 340-fold shortfall the fit read at 401.4 and 497.1 MHz, and the reruns below are to confirm it. Why ngspice evaluates that chain so in a B source was not looked into. Tones 1, 2 and 4 got their own patterns, so their figures above stand.

## Fix

tools/stimulus.py now weights each pattern source by a 0/1 parameter (`band_on3={tone_index == 3 ? 1 : 0}`) and sums them in the B source. tests/test_stimulus.py runs band.inc in ngspice for each tone_index and fails unless the chip stream equals that tone's pattern; on the old band.inc it fails for 3, 6 and 7. The tones 161.1, 323.2, 401.4 and 497.1 MHz were then run at tt and ss_cold (`signoff sim hand/design.toml sfdr_band --at tone_index=3,5,6,7`, commit b97b031, 2026-12-20) and all met 48 dB: 72.5 and 59.3 dB, 67.1 and 56.1 dB, 63.6 and 52.0 dB, 63.5 and 52.4 dB (tt and ss_cold), with the in-run fit within 2.1 % of its target at 401.4 and 497.1 MHz. That the fit read right once the chips moved confirms the cause.
