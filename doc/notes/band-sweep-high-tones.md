# Band sweep: no carrier at -1 dBFS above 400 MHz

## Runs

`signoff sim signoff/design.toml sfdr_band --corner tt --at tone_index=1,2,4,6,7` and the same at ss_cold (core extracted, other blocks schematic, commit 8313f34 with the band-sweep row added, 2026-12-20). Tones 3 and 5 (161.1 and 323.2 MHz) were not run, for time.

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

Not yet isolated. A time shift of the whole chip stream against the tone only turns the response's phase, so a 27- to 340-fold loss is not the chopper's delay alone. Still to be told apart by a run each: the channel's own response at these tones (a fit on later windows, or a held record at the nominal drive), the pattern the bench selects for tone_index 6 and 7 against the one whose response the stimulus generator computed, and the fit itself at these aliases (bins 5 and 3 of the 32-sample record).

## Fix

None yet. The band sweep stays in the pending list with these figures.
