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

RESULTS_TABLE

## Use

The project needs the `signoff` command installed on this machine, ngspice 45 with Verilator for `d_cosim`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | builds the gm/ID tables and the trim logic, then runs the whole channel at typical (the `function` bench) |
| `make test` | builds, then runs the Python tests of the measurement scripts and of the trim search model |
| `make signoff` | runs `signoff run signoff/digra.toml`, every bench at every corner of its rows |

`.ci/run` installs what it uses, runs `make test`, prints `signoff/pending` and runs `make signoff`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `digra.spice` is the channel top and `integrator.spice` the level above the OTA |
| `rtl/`, `cosim/` | the trim search in SystemVerilog, its `d_cosim` wrapper and bridges |
| `benches/` | the ngspice decks that signoff runs; `stimuli/` is written by `tools/stimulus.py` |
| `digra/` | measurement scripts run after the decks, and the reference model of the trim search |
| `tools/` | gm/ID tables from the kit (`gmid.py`) and the bench stimuli (`stimulus.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |
