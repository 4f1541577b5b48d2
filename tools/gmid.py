#!/usr/bin/env python3
"""gm/ID tables of the sg13_lv devices, simulated from the kit with ngspice."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

CORNERS = {  # name: (process, vdd, temp)
    "tt": ("tt", 1.2, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ff_hot": ("ff", 1.32, 85),
}
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
COLUMNS = ("l_um", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vth", "vdsat")
FIELDS = ("ids", "gm", "gds", "cgg", "vth", "vdss")


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid: PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/ngspice")
    if not (folder / "models/cornerMOSlv.lib").exists():
        raise SystemExit(f"gmid: no sg13g2 models under {folder}")
    return folder


def deck(kind, process, vdd, temp, length, data):
    device = "n.xm1.nsg13_lv_" + kind
    sign = 1 if kind == "nmos" else -1
    vds = sign * vdd / 2
    saved = " ".join(f"@{device}[{field}]" for field in FIELDS)
    return f"""* gm/ID sweep
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vd d 0 {vds}
vg g 0 0
xm1 d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u
.control
save {saved}
dc vg 0 {sign * vdd} {sign * 0.01}
wrdata {data} {saved}
.endc
.end
"""


def sweep(kind, corner, length, folder):
    process, vdd, temp = CORNERS[corner]
    data = folder / f"{kind}_{corner}_{length}.txt"
    path = folder / f"{kind}_{corner}_{length}.sp"
    path.write_text(deck(kind, process, vdd, temp, length, data))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=300)
    if done.returncode != 0 or not data.exists() or "rror" in done.stdout + done.stderr:
        raise SystemExit(f"gmid: ngspice failed on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows = []
    for line in data.read_text().split("\n")[1:]:
        numbers = [float(word) for word in line.split()]
        if not numbers:
            continue
        vgs, ids, _, gm, _, gds, _, cgg, _, vth, _, vdss = numbers
        ids, gm = abs(ids), abs(gm)
        if ids < 1e-12 or gm <= 0:
            continue
        rows.append({
            "l_um": length, "vgs": abs(vgs), "vds": vdd / 2, "id_per_um": ids / WIDTH_UM,
            "gm_id": gm / ids, "gm_gds": gm / abs(gds) if gds else math.inf,
            "ft_ghz": gm / (2 * math.pi * abs(cgg)) / 1e9 if cgg else math.nan,
            "vth": abs(vth), "vdsat": abs(vdss),
        })
    if len(rows) < 50:
        raise SystemExit(f"gmid: only {len(rows)} points from {path}")
    return rows


def build(out):
    out.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_models() / ".spiceinit"
    with tempfile.TemporaryDirectory() as temporary:
        folder = Path(temporary)
        (folder / ".spiceinit").write_text(spiceinit.read_text())
        for kind in ("nmos", "pmos"):
            for corner in CORNERS:
                rows = [row for length in LENGTHS_UM for row in sweep(kind, corner, length, folder)]
                with open(out / f"{kind}_{corner}.csv", "w", newline="") as file:
                    writer = csv.DictWriter(file, COLUMNS)
                    writer.writeheader()
                    writer.writerows({key: f"{value:.6g}" for key, value in row.items()} for row in rows)


def read(table):
    with open(table) as file:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(file)]


def lookup(rows, length, gm_id):
    """The point at this length whose gm/ID is nearest, interpolated between the two neighbours."""
    points = sorted((row for row in rows if abs(row["l_um"] - length) < 1e-9), key=lambda row: row["gm_id"])
    if not points:
        raise SystemExit(f"gmid: no length {length} um in the table")
    if not points[0]["gm_id"] <= gm_id <= points[-1]["gm_id"]:
        raise SystemExit(f"gmid: gm/ID {gm_id} is outside {points[0]['gm_id']:.3g} to {points[-1]['gm_id']:.3g}")
    for low, high in zip(points, points[1:]):
        if low["gm_id"] <= gm_id <= high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"]) if high["gm_id"] > low["gm_id"] else 0
            return {key: low[key] + share * (high[key] - low[key]) for key in COLUMNS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="verb", required=True)
    sub.add_parser("build").add_argument("--out", default="build/gmid", type=Path)
    ask = sub.add_parser("lookup")
    ask.add_argument("kind", choices=("nmos", "pmos"))
    ask.add_argument("corner", choices=tuple(CORNERS))
    ask.add_argument("--l", type=float, required=True, help="length in um")
    ask.add_argument("--gm-id", type=float, required=True, help="gm/ID in 1/V")
    ask.add_argument("--tables", default="build/gmid", type=Path)
    arguments = parser.parse_args()
    if arguments.verb == "build":
        build(arguments.out)
        return
    row = lookup(read(arguments.tables / f"{arguments.kind}_{arguments.corner}.csv"), arguments.l, arguments.gm_id)
    print("  ".join(f"{key}={row[key]:.4g}" for key in COLUMNS))


if __name__ == "__main__":
    sys.exit(main())
