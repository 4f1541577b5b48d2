# Solver settings of the channel benches

The channel decks run at reltol 1e-3, against the configuration's 1e-4, and the sfdr run of 1.311 us still cost 21 CPU minutes at tt. We ran the same sfdr deck three times at tt with ngspice on copies of one deck (schematic core, the boosted OTA of its first round, trim code held at 32, 2026-12-20):

| Solver | SFDR | Bin 15 | Carrier | CPU |
|---|---|---|---|---|
| reltol 1e-4 | 67.4 dB | -67.4 dBc | -0.998 dBFS | 3067 s |
| reltol 1e-3 | 70.7 dB | -70.7 dBc | -0.997 dBFS | 1245 s |
| reltol 1e-3, trtol 20 | 69.1 dB | -69.1 dBc | -0.997 dBFS | 819 s |

Against the reltol 1e-4 record, the held samples of the other two differ almost wholly at the carrier bin: 2.2 mV for reltol 1e-3 and 5.1 mV for trtol 20, 0.6 and 1.4 % of the carrier, which the in-run fit takes out. No other bin moves by more than 53 uV (reltol 1e-3) or 62 uV (trtol 20), about -75 dBc, so at the 48 dB limit the settings agree within about 0.3 dB.

The sfdr bench therefore adds trtol 20. The other channel decks keep the default, because their figures are differences of a few held samples rather than a spectrum.

The trim bench, 447 ns with mismatch sample 1 at tt, was run the same way (schematic core, ngspice on copies of one deck, 2026-12-20). trtol 20 and a maximum step of 500 ps changed neither its time nor its figures, so its step is not set by the truncation error; 28 % of its time points were rejected. reltol 2e-3 took 536 s and the trapezoidal rule 469 s, against 610 s, and neither moved the three held offsets (-6.654, 0.788 and 1.230 mV) by more than 0.03 mV. The trim bench therefore uses the trapezoidal rule, because it runs 24 times in a sign-off.

The trapezoidal rule was then tried on the sfdr bench too (`signoff sim signoff/digra.toml sfdr --corner tt` on a copy of the project with `method=trap` beside trtol 20, core extracted, 2026-12-20, run beside 8 trim runs). It read 52.6 dB, the bank image (bin 11) at -52.6 dBc with the second harmonic at -73.0 dBc and the third at -60.2 dBc, in 967 CPU s, against 65.3 dB from the default rule in the CI run of 2026-12-20 (commit 4a49903). The image is the difference of the two banks' samples; why the trapezoidal rule moves it is not isolated, and the sfdr bench keeps the default rule. The trim bench's offsets, which the same rule moved by 0.03 mV or less, are single held values at zero input, not a spectrum. A maximum step of 200 ps instead of 100 ps cut the trim bench's time by 4 % (335 s against 350 s, tt sample 1), which was not taken.

To bring CI under the hour, the trim bench (351 ns since the note on the first trim window) was run once more with reltol 2e-3 beside the trapezoidal rule (ngspice on two copies of the deck of ff_hot sample 3 from the CI run of 2026-12-20 on commit f6c7687, run side by side). It took 453 CPU s against 570 s, and moved the offsets before trim and on the two clean windows from 0.885, 4.396 and 5.348 mV to 0.964, 4.484 and 5.370 mV, 0.09 mV or less. The trim bench therefore runs at reltol 2e-3. The power bench now holds the trim logic at its levels after calibration, as the sfdr bench does, and averages windows 3 to 6, which halves its time (394 against 771 CPU s at tt) and read 3.90 mW against 3.99 mW after a calibration.

With the revised bootstraps, comparator and CAL short (commit bbb7a95), the step bound was tried again on the trim bench: ngspice on copies of the decks of ff_hot samples 1 and 3 from the CI run of that commit, four runs side by side, 2026-12-21. trtol 20 left the time points unchanged (10233 and 10201 accepted), as before. A print step, and so a largest step, of 250 ps and 500 ps instead of 100 ps took 332 and 315 s against 448 s (sample 1) and 345 and 327 s against 451 s (sample 3), with 8869 and 8505 time points accepted against 10233. The offsets after trim moved by 1 uV or less (1.0282 and 1.3672 mV), the search's comparator threshold by 0.02 mV and DEC's lead over READY by 3 ps. The trim bench now runs with a 500 ps step bound. The trim-chips runs that followed at tt, ss_cold and ff_hot, whose first 351 ns are the trim deck, read the CI's offsets within 3 uV at ff_hot, but 4.850 against 4.948 mV at ss_cold sample 3 and 0.747 against 0.771 mV at tt sample 8, so at ss_cold the bound moves an offset by up to 0.1 mV, as reltol 2e-3 did.

The same bound was tried on the sfdr bench (copies of the CI decks of bbb7a95 at tt and ss_cold, 2026-12-21): 500 ps read 64.2 and 52.2 dB against 66.7 and 56.2 dB with 100 ps, the third harmonic moving by 2.4 and 4.1 dB, for 4 to 8 % fewer iterations. A bound of 50 ps at ss_cold (the same deck, run beside the CI run of 04670c0 at the lowest priority, 3137 CPU s) read 61.0 dB, the third harmonic at -61.0 dBc and the bank image at -61.5 dBc, against -56.2 dBc with 100 ps and -52.2 dBc with 500 ps. So at ss_cold the third harmonic of the sfdr deck falls by 4 to 5 dB each time the bound halves or so, and at 100 ps it has not converged: the deck's figure there is set partly by the integration's error, and lies below what a finer step reads. The sfdr bench keeps 100 ps for now: 50 ps cost 3137 CPU s against about 1900 s a run, which CI's hour cannot yet take at six runs, and the step at which the figure converges is not yet known. Both are listed. The integrator's slope over chips 2 to 15, fitted on the simulator's own points, had moved by up to 20 % with the bound, since the points crowd at chip edges; the fit now runs on an even grid, and the slopes agree within 1 % across the three bounds.
