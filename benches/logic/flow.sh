#!/bin/bash
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
root=$PWD
logic=$root/benches/logic
platform=$FLOW_HOME/platforms/ihp-sg13g2
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
export PYTHONDONTWRITEBYTECODE=1
# Yosys's abc can hang when TERM is unset or dumb and TMPDIR is long, as it may be under CI.
export TMPDIR=/tmp
mkdir -p "$out"
cd "$out"

figure() {
  python3 "$logic/figures.py" log "$@"
}

gate_run() {
  local log=$1
  shift
  vvp -n gate.vvp +cases=gate_cases.txt +sdf=trim_sar_slow_icarus.sdf "$@" > "$log" 2>&1 \
    || { tail -20 "$log"; echo "vvp failed, $log" >&2; return 1; }
  if grep -E 'SDF ERROR|^Error|error:' "$log"; then
    echo "SDF annotation failed, $log" >&2
    return 1
  fi
  grep '^failure: ' "$log" | head -20 || true
}

flow_run() {
  # FLOW
  rm -rf flow
  local start=$SECONDS
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$logic/config.mk" WORK_HOME="$out/flow" NUM_CORES=2 \
    > flow.log 2>&1 || { tail -30 flow.log; echo "flow failed" >&2; return 1; }
  echo "flow_wall_s = $((SECONDS - start))"
  local results=$out/flow/results/ihp-sg13g2/trim_sar/base
  local metrics=$out/flow/logs/ihp-sg13g2/trim_sar/base

  # TIMING, ONE CORNER LOADED AT A TIME
  LOGIC_CORNER=slow LOGIC_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib LOGIC_SDF=$out/trim_sar_slow.sdf \
    LOGIC_NETLIST=$results/6_final.v LOGIC_SPEF=$results/6_final.spef LOGIC_SDC=$logic/trim_sar.sdc \
    sta -no_init -no_splash -exit "$logic/slack.tcl" > sta_slow.log 2>&1 || { echo "OpenSTA failed, slow" >&2; return 1; }
  LOGIC_CORNER=fast LOGIC_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    LOGIC_NETLIST=$results/6_final.v LOGIC_SPEF=$results/6_final.spef LOGIC_SDC=$logic/trim_sar.sdc \
    sta -no_init -no_splash -exit "$logic/slack.tcl" > sta_fast.log 2>&1 || { echo "OpenSTA failed, fast" >&2; return 1; }
  python3 "$logic/figures.py" flow --route "$metrics/5_2_route.json" --slow sta_slow.log --fast sta_fast.log

  # GATE LEVEL AT THE SLOW CORNER
  local written
  written=$(PYTHONPATH=$root python3 "$logic/cases.py" --set gate --out gate_cases.txt)
  python3 "$logic/icarus_sdf.py" trim_sar_slow.sdf trim_sar_slow_icarus.sdf
  iverilog -g2012 -gspecify -ginterconnect -Tmax -DGATE_LEVEL -o gate.vvp -s trim_sar_tb "$logic/trim_sar_tb.sv" \
    "$results/6_final.v" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > iverilog_gate.log 2>&1 \
    || { grep -v 'sorry: ifnone' iverilog_gate.log; echo "iverilog failed" >&2; return 1; }

  gate_run gate.log +dec_delay=3.3
  # An SDF that Icarus dropped would leave the outputs moving with READY.
  figure gate.log --need cases failures output_delay_ns --cases "$written" --above output_delay_ns=0.1 --prefix gate_

  # DEC changing just after READY must upset the search.
  local late=0 lag count
  for lag in 0 100 200 300; do
    gate_run "late_${lag}ps.log" +dec_delay=$(python3 -c "print(4.1 + $lag / 1000)")
    count=$(figure "late_${lag}ps.log" --need failures | sed -n 's/^failures = //p')
    echo "late_dec_failures_${lag}ps = $count"
    late=$((late + count))
  done
  echo "late_dec_failures = $late"
}

TIMEFORMAT='%U %S %R'
{ time flow_run 2>&3 ; } 3>&2 2> time.txt
read -r user system wall < time.txt
echo "cpu_s = $(python3 -c "print(round($user + $system, 2))")"
echo "wall_s = $wall"
