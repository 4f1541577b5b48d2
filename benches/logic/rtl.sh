#!/bin/bash
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
root=$PWD
logic=$root/benches/logic
mkdir -p "$out"
cd "$out"

rtl_run() {
  # REFERENCE CASES
  local written
  written=$(PYTHONPATH=$root python3 "$logic/cases.py" --set rtl --out cases.txt)

  # SIMULATION
  iverilog -g2012 -Wall -o trim_sar_tb.vvp -s trim_sar_tb "$logic/trim_sar_tb.sv" "$root/rtl/trim_sar.sv" \
    > iverilog.log 2>&1 || { cat iverilog.log; echo "iverilog failed" >&2; return 1; }
  vvp -n trim_sar_tb.vvp +cases=cases.txt > rtl.log 2>&1 || { tail -20 rtl.log; echo "vvp failed" >&2; return 1; }

  # FIGURES
  grep '^failure: ' rtl.log || true
  python3 "$logic/figures.py" log rtl.log --need cases failures unknown_outputs done_periods_min done_periods_max \
    --cases "$written"
}

export PYTHONDONTWRITEBYTECODE=1
TIMEFORMAT='%U %S %R'
{ time rtl_run 2>&3 ; } 3>&2 2> time.txt
read -r user system wall < time.txt
echo "cpu_s = $(python3 -c "print(round($user + $system, 2))")"
echo "wall_s = $wall"
