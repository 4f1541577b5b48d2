# DIGRA

DIGRA is one channel of a random-demodulation front end for a spectrum-occupancy sensor, in IHP SG13G2 sg13_lv devices on a 1.08 to 1.32 V supply from -40 to 85 C. The differential input is multiplied by a 1 GHz pseudo-random chip stream in a bootstrapped switch quad, integrated over a 32-chip window by an active-RC integrate-and-dump around a folded-cascode OTA, and held in one of two bootstrapped banks for a converter at 31.25 MS/s. After reset the channel trims its own offset: the quad opens, a SystemVerilog successive-approximation search steps a 6-bit current DAC into the summing nodes, and a StrongARM comparator reads the held output until it is zero.

```
            core                                 integrator
 INP ──┬── chopper quad ── XP ── R ── SP ──┬──[Cf]──┬── OUTP ──┬── bank A ── HOLDAP, HOLDAN
 INN ──┘  (bootstrapped)   XN ── R ── SN ──┤  OTA   ├── OUTN ──┴── bank B ── HOLDBP, HOLDBN
          CAL short to VCMI                └──[Cf]──┘   dump          │
 CHIP BANK DUMP GATE RST_N ── clocking     DAC ──► SP, SN      comparator (mux, StrongARM)
                                            ▲                         │ DEC, READY
                                            └──── TRIM ── trim_sar ◄──┘
```

## Results

The figures below were made by `.ci/run` on a clean clone of commit 0f2f538 on 2026-12-21, started at 04:16 with an empty HOME, which ran `signoff run` on both configurations in `signoff/`, `digra.toml` (the channel) and `core.toml` (the drawn core), side by side. It took 52.1 minutes in all on 8 cores, against the hour that CI allows and the 30 minutes aimed at: the channel's spec check took 44.5 minutes and its three planted faults 6.2 more. Every transistor figure reads the same as in the CI runs of commits 8aa411c (50.0 minutes), 4e6b497 (42.1) and d7b0454 (41.0), whose cells are the same. The core (chopper quad, hold banks and their switches) is simulated from its layout, extracted with capacitance only, in every channel bench; the other blocks (clocking, bootstraps, OTA, bias, comparator, DAC) are simulated from their SPICE netlists, and signoff labels a row "on the schematic" while any block of its bench is. The dynamic range is an estimate from .noise of the integrating configuration, weighted for the 31 ns window, as ngspice has no periodic noise analysis; the noise bench says which terms are still estimated. The model's figures come from the channel model on parameters that the `model` bench measured in block runs on the extracted core in the same run. The [datasheet](doc/datasheet.md) sets the schematic, extracted and model figures of each row side by side, with plots. A second CI run on a clean clone of commit 3bfc935, which adds the datasheet and these results, started at 05:16 and read every figure the same, but took 58.4 minutes: the same work cost 400 CPU minutes against 367, with the channel's spec check at 49.5 minutes and its faults at 7.3, so the margin to the hour is small (listed in `signoff/pending`).

### The specification's rows

| Row | Limit | Worst | Where | Least to greatest | Status |
|---|---|---|---|---|---|
| SFDR of the held output, -1 dBFS near 245 MHz, core extracted | at least 48 dB | 56.6 dB | ss_cold | 56.6 to 65.3 dB | met |
| SFDR at typical, and its stretch row | at least 48 dB, 56 dB | 65.3 dB | tt | | met |
| SFDR in the core's own sign-off (same deck) | at least 48 dB | 51.8 dB | ss_cold | 51.8 to 71.4 dB | met, core signed off |
| Held swing after calibration, typical | at least 0.8 V | 0.995 V | tt | | met |
| Held swing after calibration, every corner | at least 0.8 V | 0.992 V | ff_hot | 0.992 to 0.997 V | met |
| Calibration time | at most 8 periods | 7.28 | ss_cold | 7.17 to 7.28 | met |
| Offset after trim, 8 mismatch samples a corner | at most 5 mV | 5.37 mV | ff_hot sample 3 | 0.20 to 3.27 mV at tt, 0.52 to 2.50 at ss_cold, 0.10 to 5.37 at ff_hot | missed, pending |
| Offset before trim, reported | | | | 0.96 to 19.36 mV | reported |
| Dynamic range at 85 C, estimate from .noise | at least 58 dB | 58.03 dB | ff_hot | 58.03 to 59.31 dB | met |
| OTA loop phase margin | at least 55 deg | 83.8 deg | tt | 83.8 to 84.8 deg | met |
| CMFB loop phase margin | at least 55 deg | 96.3 deg | ff_hot | 96.3 to 114.1 deg | met |
| Output common mode 1 us after the supply ramp | at most 20 mV | 17.1 mV | ss_cold | 7.0 to 17.1 mV | met |
| Power in operation | at most 8 mW | 3.90 mW | tt | | met |
| Reconstructed four-tone SNDR in the model, ss_cold parameters, and its stretch row | at least 32 dB, 38 dB | 50.5 dB | ss_cold | | met |
| SFDR in the model, same tone and pattern | reported | 71.4 dB | tt | | reported |
| Model SFDR within 3 dB of the transistors' at tt (goal) | at most 3 dB | 6.0 dB | tt | | missed, pending |
| Trim logic's self-checking testbench, 394 cases | no failure | none | | | met |
| Outputs unknown after reset in Icarus | none | none | | | met |
| Violations after detailed routing of the trim logic | none | none | | | met |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 0.322 ns | slow | | met |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.181 ns | fast | | met |

The core's layout passes DRC, LVS and extraction in its sign-off (SIGNOFF PASS core, area 7204.9 um2), and its planted layout fault is caught by LVS. The channel's three planted faults are caught: the chopper's plus phase gated by CALD by the function row (held swing -2.35 V), one finger missing from the comparator's input pair by the model's SNDR (3.4 mV of comparator offset, 17.9 dB at ss_cold), and the search's trial pointer shifted one place too far by the logic testbench (5472 failures).

The sfdr deck reads 56.6 dB at ss_cold in the channel's sign-off and 51.8 dB in the core's, and 65.3 against 71.4 dB at tt, although both simulate the same extracted core. The cause is the kit inverter through which the bench drives CHIP, BANK, DUMP, GATE and RST_N: the channel's configuration takes its schematic and the core's its extracted standard cell. The channel's ss_cold deck with that one subcircuit swapped for the extracted cell read 51.8 dB, third harmonic -51.8 dBc, as the core's sign-off, and the unchanged deck 56.6 dB (ngspice on copies of the CI deck, 2026-12-20; note on the SFDR and the input inverters). The SFDR thus depends by about 5 dB on how the chip and window inputs are driven; which input carries it is not yet isolated (listed in `signoff/pending`). Both readings meet the 48 dB limit.

### The plan's block rows

These are the project's own rows in `signoff/digra.toml`, from the plan's budgets, 8 mismatch samples at each corner for the blocks.

| Row | Target | Worst | Where | Status |
|---|---|---|---|---|
| Comparator offset, sigma | at most 0.55 mV | 1.72 mV | ff_hot (0.96 at tt, 0.50 at ss_cold) | missed, pending |
| Comparator decision, 10 uV after 0.4 V | at most 3 ns | 3.40 ns | ss_cold sample 4 | missed, pending |
| Comparator wrong decisions after 0.4 V | none | none | every sample | met |
| DEC ahead of READY | at least 0.8 ns | 0.857 ns | ff_hot sample 2 | met |
| DAC worst DNL | at most 0.25 LSB | 0.240 LSB | ss_cold sample 7 | met |
| DAC settling to a quarter LSB | at most 0.5 ns | 1.50 ns | ss_cold sample 4 | missed, pending |
| Function figures left out by a failed measure | none | none | every corner | met |
| Routed trim logic with DEC 0.8 ns ahead of READY, slow corner's SDF | no failure | none | 43 cases | met |
| Routed trim logic with DEC changing 0 to 0.3 ns after READY | must fail | 1624 failures | every case fails | met |

### Figures beyond the rows

From the function bench of the same run (one run a corner):

| Figure | tt | ss_cold | ff_hot | Plan's target |
|---|---|---|---|---|
| Held gain | 3.52 | 2.96 | 4.23 | |
| One-window memory | 0.92 mV | 3.57 mV | 0.86 mV | 0.4 mV, pending |
| Summing nodes apart through a full-scale ramp | 17.1 mV | 12.9 mV | 17.0 mV | 6 mV, pending |
| Held output before trim at the dump's opening | 11.6 mV | 7.0 mV | 13.4 mV | removed by the trim |
| Dump residual after full scale against zero | 0.06 mV | 1.04 mV | 0.03 mV | |
| Clear, join, release, open and chip 1 margins | 0.130, 0.061, 0.581, 0.154, 0.137 ns | 0.227, 0.114, 0.306, 0.235, 0.251 ns | 0.083, 0.037, 0.726, 0.106, 0.081 ns | positive |
| Hold skew of the two banks | 5.7 ps | 6.0 ps | 3.8 ps | |

The trim bench prints the trim code's settling ahead of GATE, 5.20 ns or more (5 ns required), and DEC ahead of READY, 0.835 ns or more (0.8 ns required).

CPU time of each bench at ss_cold in that run, with 8 to 11 runs sharing the 8 cores (the same deck alone takes about two thirds of it):

| Bench | Runs in CI | CPU s a run at ss_cold |
|---|---|---|
| sfdr, channel and core sign-offs | 3 + 3 | 1658 (channel), 1569 (core) |
| trim | 24 | 415 to 504 |
| model, block runs and the model | 2, at tt and ss_cold, and 1 under the comparator fault | 519 (508 at tt), of which the model 28 |
| function | 3, and 1 under the chopper fault | 497 |
| power | 1, at tt | 335 at tt |
| startup | 3 | 207 |
| logic_flow, stock flow and gate-level runs | 1 | 117 (146 s wall) |
| comparator | 24 | 57 to 71 |
| dac | 24 | 25 to 32 |
| logic_rtl | 1, and 1 under the logic fault | 0.8 |

The solver settings were compared on the sfdr deck at tt (note on the solver settings, schematic core, ngspice on copies of one deck): reltol 1e-4 gave 67.4 dB in 3067 CPU s, reltol 1e-3 70.7 dB in 1245 s, and reltol 1e-3 with trtol 20, which the sfdr bench uses, 69.1 dB in 819 s. The trapezoidal rule read 52.6 dB on the same deck (image at -52.6 dBc) and is not used there. The trim bench uses the trapezoidal rule and reltol 2e-3, which moved its offsets by 0.09 mV or less.

### Runs by hand

- Every block from its schematic (`signoff sim signoff/digra.toml sfdr function power noise ota_loop cm_loop startup trim --schematic -j 3`, on the cells of commit 5341998, the same as in the CI run above, 2026-12-21): SFDR 72.0 dB at tt, 58.1 dB at ss_cold and 65.1 dB at ff_hot (third harmonic -72.5 and -67.5 dBc at tt and ss_cold), offset after trim 0.18 to 4.15 mV over the 24 samples (worst at ff_hot sample 3, met), held swing 0.994 to 0.997 V, calibration 7.17 to 7.28 periods, power 3.90 mW; the noise, loop and start-up figures equal the extracted run's. The datasheet sets these beside the extracted figures.
- Power by block at tt (`make power-blocks`, on the cells of commit 5341998, core extracted, 2026-12-21): integrator 2.66 mW, clocking 0.48, chopper bootstraps 0.41, bias 0.27, bank bootstraps 0.03, dump bootstraps 0.02, DAC 0.01 mW, of 3.90 mW in all, as the power bench.
- Model sweep at ss_cold (`make model-sweep` on the parameters that the `model` bench wrote in the CI run above, 2026-12-21, about 4 CPU minutes, no failure): reconstructed SNDR 76.4, 56.8, 53.0, 50.5, 47.6, 44.8, 43.2 and 42.3 dB for 1 to 8 carriers, and 61.9 to 71.6 dB for one carrier from 50 to 450 MHz.
- Crossed corners (`make crossed-corners`, 2026-12-20, on the present cells and extracted core, no cell having changed since, with the function bench of that time): every row of the specification that those benches carry was met at ff_hot_low (ff, 1.08 V, 85 C), ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_hot_wcs (ff, 1.32 V, 85 C, wcs passives): held swing 0.9998 to 1.0021 V (then read as the greatest minus the least held window), calibration 7.18 to 7.25 periods, OTA phase margin 83.4 to 87.2 deg, CMFB phase margin 96.6 to 115.9 deg, start-up 6.7 to 17.4 mV. The plan's block rows missed there as at the locked corners: comparator offset sigma 1.29 mV (ff_hot_low) and 1.72 mV (ff_hot_wcs), comparator decision 3.39 ns (ss_cold_bcs), DAC settling 0.67 to 1.49 ns. The thinnest chip-0 margins were at ff_hot_wcs, 35 ps for the join and 82 ps for chip 1.
- Input common mode, with VCMI following the input (`signoff sim hand/design.toml function_cm` and `trim_cm` with `--at input_cm=0.30,0.40`, function nominal and trim on mismatch samples 1 and 2, 2026-12-20; at ss_cold with the trim bench still at reltol 1e-3, just before commit 8313f34 moved it to 2e-3, and at ff_hot on 8313f34). Every row was met. Held swing 0.997 V at ss_cold for both levels and 0.992 and 0.993 V at ff_hot for 0.30 and 0.40 V, calibration 7.17 to 7.28 periods. Offset after trim, samples 1 and 2: 0.20 and 0.89 mV at ss_cold and 0.30 V, 0.73 and 1.30 mV at ss_cold and 0.40 V (the level that corner already runs at), 1.98 and 0.16 mV at ff_hot and 0.30 V, 1.40 and 0.75 mV at ff_hot and 0.40 V, against 1.70 and 0.44 mV at ff_hot's own 0.35 V in CI.
- Band sweep, the sfdr test at seven coherent tones each with its own pattern (`signoff sim hand/design.toml sfdr_band`, at tt and at ss_cold, 2026-12-20; tones 1, 2 and 4 with `--at tone_index=1,2,4` on commit 8313f34, tones 3, 5, 6 and 7 with `--at tone_index=3,5,6,7` on commit b97b031). Every tone met 48 dB at both corners; SFDR at tt and ss_cold: 74.4 and 57.3 dB at 4.9 MHz, 64.4 and 65.7 dB at 83.0 MHz, 72.5 and 59.3 dB at 161.1 MHz, 65.4 and 56.0 dB at 245.1 MHz, 67.1 and 56.1 dB at 323.2 MHz, 63.6 and 52.0 dB at 401.4 MHz (the bank image at -52.0 dBc leads at ss_cold), 63.5 and 52.4 dB at 497.1 MHz (the third harmonic leads). The carriers of the four tones rerun stood between -1.06 and -0.83 dBFS. An earlier run of 401.4 and 497.1 MHz on 8313f34 had no chopping: the band stimulus held the chips for tones 3, 6 and 7 (note on the band sweep above 400 MHz), which b97b031 mends and a test now guards. About 770 to 1040 CPU s a tone, with 8 runs sharing the 8 cores.
- Start-up calibration with RST_N released right after the 1 us supply ramp (`signoff sim hand/design.toml startup_cal_early --corner ff_hot --samples 2`, commit bb8e1ae, 2026-12-20): calibration 7.17 periods, codes 40 and 35, offsets after trim 3.17 and 1.99 mV on mismatch samples 1 and 2 (met), against codes 38 and 35 and 1.70 and 0.44 mV from a settled start in CI.
- Start-up calibration with the 1 us minimum reset, RST_N released 1 us after the supply ramp (`signoff sim hand/design.toml startup_cal --corner ff_hot --samples 2`, commit bb8e1ae, 2026-12-20, schematic with the extracted core): calibration 7.17 periods, codes 38 and 35, offsets after trim 1.09 and 0.70 mV from 13.50 and 7.74 mV untrimmed on mismatch samples 1 and 2 (met, at most 5 mV), about 3470 CPU s a run. At ss_cold (the same command with `--corner ss_cold`, commit b97b031): calibration 7.28 and 7.27 periods, codes 39 and 37, offsets after trim 0.88 and 1.80 mV from 10.70 and 8.86 mV untrimmed (met), about 2000 CPU s a run. These runs cover mismatch samples 1 and 2 only, not the row's 8.
- Chip streams after trim (`make trim-chips` at tt, ss_cold and ff_hot, 8 mismatch samples each, commit b97b031 with its two rows added, 2026-12-20): the LFSR windows repeat the CI trim bench's offsets to the last digit, and two windows each of steady chips and of the sfdr pattern at zero input follow. Offset with steady chips 0.43 to 2.68 mV at tt, 0.43 to 1.75 at ss_cold and 0.28 to 4.12 at ff_hot (met); with the sfdr pattern 0.22 to 3.18 mV, 0.46 to 2.46 and 0.28 to 5.28 mV, missed at ff_hot sample 3, the sample that misses in CI with LFSR chips (listed). The quad's charge in operation (LFSR minus steady) read -0.78 to 1.05 mV, and pattern minus steady -0.43 to 1.38 mV, over the three corners. About 330 to 410 CPU s a run.
- The start-up calibration of the first cut, sample 1 at ff_hot and ss_cold, stored codes 33 and 32 with offsets after trim of 2.32 and 1.18 mV (design review).

Every miss, with its figure, is listed in `signoff/pending`, which CI prints.

## Use

The project needs the `signoff` command installed on this machine, ngspice 45 with Verilator for `d_cosim`, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | builds the gm/ID tables, the trim logic and the core's GDS, then runs the whole channel at typical (the `function` bench) |
| `make test` | builds, then runs the Python tests of the measurement scripts, the stimulus generator (its band patterns in ngspice), the trim search model, the channel model and its block-run parsers, the logic benches' scripts and the datasheet plots |
| `make signoff` | runs `signoff run` on `signoff/digra.toml` (the channel, every bench at every corner of its rows) and `signoff/core.toml` (the drawn core) side by side, and prints both |
| `make gds`, `make layout-png` | draws the core into `build/gds/core.gds` and renders `doc/core-layout.png` from it |
| `make crossed-corners` | runs by hand each block's shortest bench and the function bench at the crossed corners of `hand/design.toml` |
| `make band-sweep` | runs by hand the sfdr test at seven tones from 4.9 to 497.1 MHz at tt and ss_cold (about 13 to 23 CPU minutes a tone) |
| `make trim-chips CORNER=ff_hot` | runs by hand the trim bench continued with two windows of steady chips and two of the sfdr pattern (8 mismatch samples) |
| `make trim-cases CORNER=ff_hot` | runs by hand the trim bench with a second carrier at 5 MHz, with RST_N released at four phases of a window, and with an 8 ns RST_N pulse in the search (two mismatch samples each) |
| `make input-cm SAMPLES=2` | runs by hand the function bench and the trim bench (mismatch samples) at input common modes of 0.30 and 0.40 V, at ss_cold and ff_hot |
| `make model-sweep PARAMETERS=file` | runs the channel model on a parameter file that the `model` bench wrote, for SNDR against 1 to 8 carriers and single carriers from 50 to 450 MHz (about 4 CPU minutes) |
| `make power-blocks` | runs by hand the power deck with an ammeter in each block's supply, at tt |
| `make plots RUN=clone` | draws the datasheet's plots from a CI run's folder, the power-blocks run and the model sweep |
| `make startup-cal CORNER=ff_hot` | runs by hand a calibration from a supply ramp with the 1 us minimum reset, and one with RST_N released right after the ramp (two mismatch samples each, about 35 to 60 CPU minutes a run) |

`.ci/run` installs what it uses, runs `make test`, prints `signoff/pending` and runs `make signoff`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `digra.spice` is the channel top and `integrator.spice` the level above the OTA |
| `layout/` | the gdstk script that draws the core, and the script that renders its picture |
| `rtl/`, `cosim/` | the trim search in SystemVerilog, its `d_cosim` wrapper and bridges |
| `benches/` | the ngspice decks that signoff runs; `stimuli/` is written by `tools/stimulus.py`, `model/` holds the channel model's block runs and `logic/` the trim logic's testbench, flow settings and scripts |
| `digra/` | measurement scripts run after the decks, the reference model of the trim search, the channel model (`model.py`) and the `model` bench that measures its parameters |
| `tools/` | gm/ID tables from the kit (`gmid.py`), the bench stimuli (`stimulus.py`), the power-by-block deck (`power_blocks.py`) and the datasheet's plots (`datasheet_plots.py`) |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `hand/` | `design.toml`, the configuration of the benches and corners run by hand |
| `tests/` | the Python tests, and under `faults/` the planted faults that signoff applies to a copy |
| `doc/` | the datasheet, the design review, the notes on design failures, the layout picture and, under `plots/`, the datasheet's plots |
