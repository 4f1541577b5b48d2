# DIGRA

DIGRA is one channel of a random-demodulation front end for a spectrum-occupancy sensor, in IHP SG13G2 sg13_lv devices on a 1.08 to 1.32 V supply from -40 to 85 C. The differential input is multiplied by a 1 GHz pseudo-random chip stream in a bootstrapped switch quad, integrated over a 32-chip window by an active-RC integrate-and-dump around a folded-cascode OTA, and held in one of two bootstrapped banks for a converter at 31.25 MS/s. After reset the channel trims its own offset: the quad opens, a SystemVerilog successive-approximation search steps a 6-bit current DAC into the summing nodes, and a comparator (a preamplifier powered during calibration ahead of a StrongARM latch) reads the held output until it is zero.

```
            core                                 integrator
 INP ──┬── chopper quad ── XP ── R ── SP ──┬──[Cf]──┬── OUTP ──┬── bank A ── HOLDAP, HOLDAN
 INN ──┘  (bootstrapped)   XN ── R ── SN ──┤  OTA   ├── OUTN ──┴── bank B ── HOLDBP, HOLDBN
          CAL short to VCMI                └──[Cf]──┘   dump          │
 CHIP BANK DUMP GATE RST_N ── clocking     DAC ──► SP, SN      comparator (mux, preamp, latch)
                                            ▲                         │ DEC, READY
                                            └──── TRIM ── trim_sar ◄──┘
```

## Results

The figures below were made by `.ci/run` on a clean clone of commit 2addddb on 2026-12-22, started at 09:50 with an empty HOME, which ran `signoff run` on both configurations in `signoff/`, `digra.toml` (the channel) and `core.toml` (the drawn core), side by side. It took 31.2 minutes in all on 8 cores, against the hour that CI allows and the 30 minutes aimed at: the channel's spec check took 25.3 minutes and its three planted faults 4.8 more. The core (chopper quad, hold banks and their switches) is simulated from its layout, extracted with capacitance only, in every channel bench; the other blocks (clocking, bootstraps, OTA, bias, comparator, DAC) are simulated from their SPICE netlists, and signoff labels a row "on the schematic" while any block of its bench is. The dynamic range is an estimate from .noise of the integrating configuration, weighted for the 31 ns window, as ngspice has no periodic noise analysis; the noise bench says which terms are still estimated. The model's figures come from the channel model on parameters that the `model` bench measured in block runs on the extracted core in the same run. The [datasheet](doc/datasheet.md) sets the extracted and model figures of each row side by side, with plots. Earlier CI runs on clean clones of commits 04670c0 (2026-12-21, 16:12), 8856dad (17:10) and ed65012 (18:45), whose circuits and bench decks are those of 2addddb, read every figure of both configurations the same, in 44.5, 42.2 and 46.4 minutes; the datasheet names the first of them.

The channel's sign-off ends SIGNOFF OPEN, which is not a sign-off: every row that fails is listed in `signoff/pending` with its figure. The core's ends SIGNOFF PASS.

### The specification's rows

| Row | Limit | Worst | Where | Least to greatest | Status |
|---|---|---|---|---|---|
| SFDR of the held output, -1 dBFS near 245 MHz, core extracted | at least 48 dB | 56.2 dB | ss_cold | 56.2 to 70.0 dB | met |
| SFDR at typical, and its stretch row | at least 48 dB, 56 dB | 66.7 dB | tt | | met |
| SFDR in the core's own sign-off (same deck) | at least 48 dB | 56.9 dB | ss_cold | 56.9 to 71.7 dB | met, core signed off |
| Held swing after calibration, typical | at least 0.8 V | 0.996 V | tt | | met |
| Held swing after calibration, every corner | at least 0.8 V | 0.991 V | ss_cold | 0.991 to 0.996 V | met |
| Calibration time | at most 8 periods | 7.23 | ss_cold | 7.19 to 7.23 | met |
| Offset after trim, 8 mismatch samples a corner | at most 5 mV | 4.85 mV | ss_cold sample 3 | 0.43 to 2.66 mV at tt, 0.83 to 4.85 at ss_cold, 0.40 to 1.37 at ff_hot | met |
| Offset before trim, reported | | | | 0.74 to 18.10 mV | reported |
| Dynamic range at 85 C, estimate from .noise | at least 58 dB | 58.03 dB | ff_hot | 58.03 to 59.31 dB | met |
| OTA loop phase margin | at least 55 deg | 83.8 deg | tt | 83.8 to 84.8 deg | met |
| CMFB loop phase margin | at least 55 deg | 96.3 deg | ff_hot | 96.3 to 114.1 deg | met |
| Output common mode 1 us after a 1 us supply ramp, startup bench: integrator and bias alone, ideal clocks and dump gate | at most 20 mV | 17.1 mV | ss_cold | 7.0 to 17.1 mV | met |
| Power in operation | at most 8 mW | 4.50 mW | tt | | met |
| Reconstructed four-tone SNDR in the model, ss_cold parameters, and its stretch row | at least 32 dB, 38 dB | 51.4 dB | ss_cold | | met |
| SFDR in the model, same tone and pattern | reported | 60.8 dB | tt | | reported |
| Model SFDR within 3 dB of the transistors' at tt (goal) | at most 3 dB | 5.9 dB | tt | | missed, pending |
| Trim logic's self-checking testbench, 394 cases | no failure | none | | | met |
| Outputs unknown after reset in Icarus | none | none | | | met |
| Violations after detailed routing of the trim logic | none | none | | | met |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 0.322 ns | slow | | met |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.181 ns | fast | | met |

The core's layout passes DRC, LVS and extraction in its sign-off (SIGNOFF PASS core, area 7329.4 um2), and its planted layout fault is caught by LVS. The channel's three planted faults are caught: the chopper's plus phase gated by CALD by the function row, one of the 32 fingers of the comparator preamplifier's input pair removed by the model's SNDR, and the search's trial pointer shifted one place too far by the logic testbench.

The sfdr deck reads 56.2 dB at ss_cold in the channel's sign-off and 56.9 dB in the core's, 66.7 against 66.0 dB at tt and 70.0 against 71.7 dB at ff_hot. Both simulate the same extracted core; the channel's bench drives CHIP, BANK, DUMP, GATE and RST_N through the schematic of the kit's inverter and the core's through its extracted cell. Before the bootstraps were revised the two stood 5 dB apart at ss_cold (note on the SFDR and the input inverters); now they agree within 1 dB at tt and ss_cold and differ by 1.7 dB at ff_hot (listed in `signoff/pending`). The figure also depends on the transient's largest step, 100 ps in the bench: copies of the ss_cold deck read 52.2 dB with 500 ps and 61.0 dB with 50 ps, so at ss_cold the third harmonic has not converged at 100 ps and the bench's figure lies below what a finer step reads (note on the solver settings, listed).

### The plan's rows

These are the project's own rows in `signoff/digra.toml`, from the plan's budgets and design targets, 8 mismatch samples at each corner for the blocks.

| Row | Target | Worst | Where | Status |
|---|---|---|---|---|
| Offset after trim, design target at every sample | at most 3.5 mV | 4.85 mV | ss_cold sample 3 (the other 23 samples within 2.66 mV) | missed, pending |
| Trim code settled ahead of GATE, every decision | at least 5 ns | 7.08 ns | ss_cold sample 7 | met |
| Comparator offset, sigma | at most 0.55 mV | 0.53 mV | ff_hot (0.46 at tt, 0.52 at ss_cold) | met |
| Comparator decision, 10 uV after 0.4 V | at most 3 ns | 2.68 ns | ss_cold sample 7 | met |
| Comparator wrong decisions after 0.4 V | none | none | every sample | met |
| DEC ahead of READY | at least 0.8 ns | 0.90 ns | ff_hot sample 6 | met |
| DAC worst DNL | at most 0.25 LSB | 0.240 LSB | ss_cold sample 7 | met |
| DAC settling to a quarter LSB | at most 0.5 ns | 1.50 ns | ss_cold sample 4 | missed, pending |
| X-node impedance in calibration against operation | at most 20 % | 14.1 % | ff_hot (11.0 at tt, 12.5 at ss_cold) | met |
| Chopper bootstrap's charge from the input per edge | at most 1.5 gate charges | 3.87 | ss_cold (3.48 at tt, 3.23 at ff_hot) | missed, pending |
| Chopper bootstrap's GATE at VIN + 0.9 VDD | at most 150 ps | 359 ps | ss_cold (242 at tt, 190 at ff_hot) | missed, pending |
| Largest terminal pair in the bootstrap benches | at most 1.45 V | 1.437 V | ss_cold | met |
| Chopper phases, least time from one falling to the other rising | at least 20 ps | 25.1 ps | ff_hot | met |
| Chopper phases, greatest time from one falling to the other rising | at most 40 ps | 54.9 ps | ss_cold (35.4 at tt) | missed, pending |
| Deepest input pin excursion at a chip edge, 50 ohm source | at most 30 mV | 139 mV | ff_hot (104 at tt, 75 at ss_cold) | missed, pending |
| Function figures left out by a failed measure | none | none | every corner | met |
| Routed trim logic with DEC 0.8 ns ahead of READY, slow corner's SDF | no failure | none | 43 cases | met |
| Routed trim logic with DEC changing 0 to 0.3 ns after READY | must fail | 1624 failures | every case fails | met |

The terms of the offset after trim are printed per sample (note on the offset margin). At ss_cold sample 3, the one sample over 3.5 mV, the search put the comparator's threshold at -2.18 mV, the two banks differ by 1.45 mV, and its LFSR windows hold 1.35 mV that steady chips do not (`make trim-chips`, below).

### Figures beyond the rows

From the function bench of the same run (one run a corner):

| Figure | tt | ss_cold | ff_hot | Plan's target |
|---|---|---|---|---|
| Held gain | 3.50 | 2.94 | 4.22 | |
| One-window memory | 1.51 mV | 4.63 mV | 1.06 mV | 0.4 mV, pending |
| Summing nodes apart through a full-scale ramp | 8.85 mV | 7.87 mV | 8.10 mV | 6 mV, pending |
| Held output before trim at the dump's opening | 1.24 mV | 6.56 mV | 1.94 mV | removed by the trim |
| Dump residual after full scale against zero | 0.11 mV | 0.99 mV | 0.07 mV | |
| Charge from each input pin per chip edge | 123 fC | 129 fC | 141 fC | |
| Clear, join, release, open and chip 1 margins | 0.152, 0.081, 0.552, 0.141, 0.168 ns | 0.266, 0.155, 0.248, 0.222, 0.321 ns | 0.098, 0.047, 0.708, 0.098, 0.101 ns | positive |
| Hold skew of the two banks | 5.6 ps | 6.0 ps | 3.7 ps | |

The trim bench prints, per sample, XP-XN in the last calibration window and in the clean windows (-0.05 to 0.03 and -0.23 to 0.23 mV over the 24 samples) and the integrator's slope over chips 2 to 15 in both; DEC leads READY by 0.879 ns or more in the channel.

CPU time of each bench in that run, with up to 11 runs sharing the 8 cores:

| Bench | Runs in CI | CPU s a run |
|---|---|---|
| sfdr, channel and core sign-offs | 3 + 3 | 964 to 1032 (channel), 952 to 1001 (core) |
| trim | 24 | 162 to 298 |
| function | 3, and 1 under the chopper fault | 284 to 389 |
| model, block runs and the model | 2, at tt and ss_cold, and 1 under the comparator fault | 277 to 311 |
| power | 1, at tt | 183 |
| startup | 3 | 78 to 84 |
| logic_flow, stock flow and gate-level runs | 1 | 50 |
| comparator | 24 | 34 to 51 |
| bootstrap, cal_path | 3 each | 22 to 27 |
| dac | 24 | 10 to 15 |

The benches printed 259 CPU minutes in all and the trim bench's 24 runs 5532 CPU s, against 8517 s for the same decks in the CI run of 04670c0, so the CPU time of a run moves with what else the host runs. On copies of two trim decks run alone, the 500 ps step bound saved 30 % (note on the solver settings). CI's own host took 69.8 minutes for bbb7a95, so the margin to the hour there is not yet known (listed in `signoff/pending`).

### Runs by hand

On the present cells:

- Trim cases at ff_hot (`make trim-cases CORNER=ff_hot`, commit 69207f7, 2026-12-21, core extracted, mismatch samples 1 and 2, with 8 to 20 runs sharing the 8 cores). With a second carrier at 5 MHz beside the 245.1 MHz one through reset and calibration, the offset after trim read 1.03 and 0.54 mV. With an 8 ns RST_N pulse at chip 18 of the search, the second search ended at 0.98 and 0.49 mV, DONE 6.39 periods after the pulse. With RST_N released 0.25, 8, 15.75 and 24 ns after a DUMP edge, the offset read 0.99 and 0.64 mV at every phase, alike to 1 uV, since the release passes the DUMP and GATE flops and the search starts on the same window, and DONE came 7.20, 6.95, 6.71 and 6.45 periods after the release. Every case met its limits (5 mV, 8 periods).
- Chip streams after trim (`make trim-chips` at tt, ss_cold and ff_hot, commit 69207f7, 2026-12-21, 8 mismatch samples each). The LFSR windows repeat the trim bench; two windows each of steady chips and of the sfdr pattern at zero input follow. Offset with steady chips 0.16 to 2.51 mV at tt, 0.48 to 2.90 at ss_cold and 0.56 to 2.50 at ff_hot; with the sfdr pattern 0.39 to 2.61, 0.44 to 3.10 and 0.45 to 1.38 mV (both rows met). LFSR minus steady read -0.84 to 0.75 mV at tt, -1.35 to 0.19 at ss_cold and -1.19 to 0.86 at ff_hot; at ss_cold sample 3, the one sample over the 3.5 mV design target, the LFSR windows read 4.85 mV, steady chips 2.90 and the pattern 3.10 mV. XP-XN in the last calibration window lay within 0.006 mV of XP-XN with steady chips at every sample, against the plan's 0.1 mV. About 770 to 1170 CPU s a run, with 8 to 20 runs sharing the 8 cores.
- The bootstrap bench at the three corners on a second pass of the cell (a static NOR for the plate's pull-down, a wider input switch and a lighter GATE pull-down, made on a branch and not merged, 2026-12-21): rise 339 ps at ss_cold against 359 ps, 3.76 gate charges against 3.87, and a largest terminal pair of 1.446 V at ff_hot, 4 mV from the limit (note on the bootstrap rise time).
- Power by block at tt (`make power-blocks` on commit 04670c0, core extracted, 2026-12-21): integrator 2.65 mW, chopper bootstraps 0.98, clocking 0.46, bias 0.27, bank bootstraps 0.07, dump bootstraps 0.04, DAC 0.01 mW, of 4.50 mW in all, as the power bench. The four chopper bootstraps drew 0.41 mW before the cell's revision (commit 5341998).
- Model sweep at ss_cold (`make model-sweep` on the parameters that the `model` bench wrote in the CI run of 04670c0, 2026-12-21, about 4 CPU minutes, no failure): reconstructed SNDR 63.3, 50.6, 52.4, 51.4, 50.7, 48.2, 47.1 and 45.4 dB for 1 to 8 carriers, and 50.5 to 70.0 dB for one carrier from 50 to 450 MHz.

On earlier cells, before the bootstraps, the CAL short and the comparator were revised (each names its commit; these runs have not been repeated on the present cells):

- Every block from its schematic (`signoff sim signoff/digra.toml sfdr function power noise ota_loop cm_loop startup trim --schematic -j 3`, on the cells of commit 5341998, 2026-12-21): SFDR 72.0 dB at tt, 58.1 dB at ss_cold and 65.1 dB at ff_hot, offset after trim 0.18 to 4.15 mV over the 24 samples, held swing 0.994 to 0.997 V, calibration 7.17 to 7.28 periods, power 3.90 mW.
- Crossed corners (`make crossed-corners`, 2026-12-20): every row of the specification that those benches carry was met at ff_hot_low (ff, 1.08 V, 85 C), ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives) and ff_hot_wcs (ff, 1.32 V, 85 C, wcs passives): held swing 0.9998 to 1.0021 V, calibration 7.18 to 7.25 periods, OTA phase margin 83.4 to 87.2 deg, CMFB phase margin 96.6 to 115.9 deg, startup bench 6.7 to 17.4 mV. The thinnest chip-0 margins were at ff_hot_wcs, 35 ps for the join and 82 ps for chip 1.
- Input common mode, with VCMI following the input (`signoff sim hand/design.toml function_cm` and `trim_cm` with `--at input_cm=0.30,0.40`, function nominal and trim on mismatch samples 1 and 2, at ss_cold and ff_hot, commit 8313f34 and just before it, 2026-12-20): every row met; held swing 0.992 to 0.997 V, calibration 7.17 to 7.28 periods, offset after trim 0.16 to 1.98 mV.
- Band sweep, the sfdr test at seven coherent tones from 4.9 to 497.1 MHz (`signoff sim hand/design.toml sfdr_band` at tt and ss_cold, commits 8313f34 and b97b031, 2026-12-20): every tone met 48 dB at both corners, the least 52.0 dB at 401.4 MHz at ss_cold (the bank image leads) and 52.4 dB at 497.1 MHz (the third harmonic leads).
- Start-up calibration (`make startup-cal` at ff_hot, commit bb8e1ae, and at ss_cold, commit b97b031, 2026-12-20, mismatch samples 1 and 2): with the 1 us minimum reset, calibration 7.17 to 7.28 periods and offsets after trim 0.70 to 1.80 mV; with RST_N released right after the supply ramp at ff_hot, 3.17 and 1.99 mV. These runs cover two samples, not the row's 8.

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
