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

All figures are from the schematic (no block is drawn yet) and were made by `.ci/run` on a clean clone on 2026-12-20, started at 04:02, which ran `signoff run signoff/digra.toml` and took 41.5 minutes in all on 8 cores (the spec check 41 minutes). The dynamic range is an estimate from .noise, as ngspice has no periodic noise analysis. The model and logic rows have no bench yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| SFDR of the held output, -1 dBFS at 245.117 MHz | at least 48 dB | 49.4 dB (57.9 at tt, 54.7 at ff_hot) | ss_cold | met |
| SFDR at typical | at least 48 dB | 57.9 dB | tt | met |
| SFDR at typical, stretch | at least 56 dB | 57.9 dB | tt | met (stretch) |
| Held swing after calibration, typical | at least 0.8 V | 0.860 V | tt | met |
| Held swing after calibration, every corner | at least 0.8 V | 0.736 V (1.016 at ff_hot) | ss_cold | missed, pending |
| Calibration time | at most 8 periods | 7.29 | ss_cold | met |
| Offset after trim, 8 mismatch samples a corner | at most 5 mV | 9.26 mV (3.34 at tt, 2.59 at ss_cold) | ff_hot | missed, pending |
| Offset before trim, reported | | 0.12 to 14.3 mV | | reported |
| Dynamic range at 85 C, estimate from .noise | at least 58 dB | 58.5 dB | ff_hot | met |
| OTA loop phase margin | at least 55 deg | 87.5 deg | ss_cold | met |
| CMFB loop phase margin | at least 55 deg | 112.2 deg | ff_hot | met |
| Output common mode 1 us after the supply ramp | at most 20 mV | 14.1 mV | ff_hot | met |
| Power in operation | at most 8 mW | 2.43 mW | tt | met |
| Model SNDR, logic bench, reset test, routing, setup and hold | | | | not built, pending |

The SFDR bench measures windows 14 to 45, the steady state. The first two windows after calibration still carry the window in which calibration ended (6.5 mV in the first at ss_cold), and a record that starts there reads 46.6 dB at ss_cold. This is listed under memory in `signoff/pending`, and the offset after trim at ff_hot contains the same term. The trim carrier, at -1 dBFS through calibration, adds 3.5 mV of it to the worst sample, which reads 5.71 mV without a carrier.

Figures the benches print beyond the rows, from the same run: the trim code settles 5.53 ns or more before GATE rises at every corner (5 ns required), and DEC leads READY by 0.82 ns or more (0.8 ns required). The sfdr bench is one channel run of 1.503 us and costs 2359 CPU seconds (39 minutes) at ss_cold, against the plan's 6 minutes for 1.35 us. A whole sign-off run therefore needs about 42 minutes on 8 cores, and its 264 CPU minutes would need over two hours on 2. A calibration from a 1 us supply ramp with the 1 us minimum reset (`make startup-cal`, run by hand on 2026-12-20, mismatch sample 1 at ff_hot and at ss_cold, the second samples stopped for time) stored code 33 at ff_hot, as a settled start does, and code 32 at ss_cold, one step from a settled start's 31, with offsets after trim of 2.32 and 1.18 mV. Every miss, with its figure, is listed in `signoff/pending`, which CI prints.

## Use

The project needs the `signoff` command installed on this machine, ngspice 45 with Verilator for `d_cosim`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | builds the gm/ID tables, the trim logic and the core's GDS, then runs the whole channel at typical (the `function` bench) |
| `make test` | builds, then runs the Python tests of the measurement scripts and of the trim search model |
| `make signoff` | runs `signoff run` on `signoff/digra.toml` (the channel, every bench at every corner of its rows) and `signoff/core.toml` (the drawn core) side by side, and prints both |
| `make gds`, `make layout-png` | draws the core into `build/gds/core.gds` and renders `doc/core-layout.png` from it |
| `make crossed-corners` | runs by hand each block's shortest bench and the function bench at the crossed corners of `signoff/design.toml` |
| `make band-sweep` | runs by hand the sfdr test at seven tones from 4.9 to 497.1 MHz at tt and ss_cold (about 20 CPU minutes a tone) |
| `make trim-chips CORNER=ff_hot` | runs by hand the trim bench continued with two windows of steady chips and two of the sfdr pattern (8 mismatch samples) |
| `make startup-cal CORNER=ff_hot` | runs by hand a calibration from a supply ramp with the 1 us minimum reset (two mismatch samples, about 30 CPU minutes each) |

`.ci/run` installs what it uses, runs `make test`, prints `signoff/pending` and runs `make signoff`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `digra.spice` is the channel top and `integrator.spice` the level above the OTA |
| `layout/` | the gdstk script that draws the core, and the script that renders its picture |
| `rtl/`, `cosim/` | the trim search in SystemVerilog, its `d_cosim` wrapper and bridges |
| `benches/` | the ngspice decks that signoff runs; `stimuli/` is written by `tools/stimulus.py` |
| `digra/` | measurement scripts run after the decks, and the reference model of the trim search |
| `tools/` | gm/ID tables from the kit (`gmid.py`) and the bench stimuli (`stimulus.py`) |
| `signoff/` | the two sign-off configurations, the locked limits, the pending list, and `design.toml` for benches run by hand |
| `tests/` | the Python tests, and under `faults/` the planted faults that signoff applies to a copy |
| `doc/` | the design review, the notes on design failures and the layout picture |
