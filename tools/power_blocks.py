#!/usr/bin/env python3
"""Writes a copy of the power deck whose channel top feeds each block through its own ammeter."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Instances of the channel top by block, in the order of the plot.
BLOCKS = {
    "integrator": ["xintegrator"],
    "chopper_bootstraps": ["xbootq1", "xbootq2", "xbootq3", "xbootq4"],
    "bank_bootstraps": ["xbootap", "xbootan", "xbootbp", "xbootbn", "xbootcap", "xbootcan", "xbootcbp", "xbootcbn"],
    "dump_bootstraps": ["xbootdump", "xbootdumpn"],
    "clocking": ["xclocking"],
    "bias": ["xbias"],
    "dac": ["xdac"],
    "comparator": ["xcomparator"],
    "core": ["xcore"],
}
INPUT_DRIVERS = ["xinvchip", "xinvbank", "xinvdump", "xinvgate", "xinvrst"]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def move_supply(text, nets, pin, supply):
    """Lines of text with the supply pin (by position) of each instance in nets moved onto its own net."""
    seen, lines = set(), []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in nets:
            if words[pin] != supply:
                raise SystemExit(f"power_blocks: {words[0]} is not fed from {supply}")
            words[pin] = nets[words[0].lower()]
            seen.add(words[0].lower())
            line = " ".join(words)
        lines.append(line)
    missing = sorted(set(nets) - seen)
    if missing:
        raise SystemExit(f"power_blocks: no instance {', '.join(missing)}")
    return lines


def split_top(text):
    """cells/digra.spice with every listed block on a supply net of its own, fed through an ammeter."""
    nets = {instance: f"VDD_{block}" for block, instances in BLOCKS.items() for instance in instances}
    lines = []
    for line in move_supply(text, nets, 1, "VDD"):
        if line.lower().startswith(".ends"):
            lines += [f"v{block} VDD VDD_{block} 0" for block in BLOCKS]
        lines.append(line)
    return "\n".join(lines) + "\n"


def split_drivers(text):
    """The bench's input inverters on their own supply net."""
    return "\n".join(move_supply(text, dict.fromkeys(INPUT_DRIVERS, "vdd_drivers"), 3, "vdd")) + "\n"


def flatten(path, top):
    """A deck with its project includes inlined, the channel top and its drivers split by block."""
    out = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            out.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if target == (ROOT / "cells" / "digra.spice").resolve():
            out.append(split_top(target.read_text()))
        elif target.parent == (ROOT / "cells").resolve():
            out.append(f".include {target}")
        else:
            out.append(flatten(target, False))
    text = "\n".join(out) + "\n"
    return split_drivers(text) if top else text


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    folder = parser.parse_args(argv).folder
    deck = flatten(BENCHES / "power.sp", True)
    if ".meas tran supply_current" not in deck:
        raise SystemExit("power_blocks: the power deck has no supply measure")
    lines = ["vdrivers vdd vdd_drivers 0"]
    lines += [f".meas tran current_{block} avg i(v.xdut.v{block}) from={{t0+3*window}} to={{t0+7*window}}" for block in BLOCKS]
    lines.append(".meas tran current_input_drivers avg i(vdrivers) from={t0+3*window} to={t0+7*window}")
    deck = deck.replace(".control", "\n".join(lines) + "\n\n.control", 1)
    deck = deck.replace("save v(vdd) i(vdd)", "save v(vdd) i(vdd) i(vdrivers) " + " ".join(f"i(v.xdut.v{block})" for block in BLOCKS))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "power_blocks.sp").write_text("* DIGRA power by block: written by tools/power_blocks.py from benches/power.sp\n" + deck.split("\n", 1)[1])


if __name__ == "__main__":
    main(sys.argv[1:])
