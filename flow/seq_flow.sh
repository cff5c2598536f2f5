#!/usr/bin/env bash
# Sequencer through the stock ORFS flow on sky130hd, then timed one corner at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
lib_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work/home"

# KLayout and OpenROAD keep settings under HOME, so they get one inside the run folder.
export HOME=$work/home

# flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [[ -f $file ]] || fail "the flow left no $file"
done

# sign-off timing, one corner loaded at a time
declare -A libs=(
  [slow]=sky130_fd_sc_hd__ss_100C_1v60.lib
  [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for corner in slow fast; do
  if ! SEQ_CORNER=$corner SEQ_LIB=$lib_dir/${libs[$corner]} SEQ_RESULTS=$results \
    SEQ_SDC=$root/flow/sequencer.sdc SEQ_OUT=$work/figures_$corner.txt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/seq_sta.tcl" \
    >"$work/sta_$corner.log" 2>&1; then
    tail -n 30 "$work/sta_$corner.log" >&2
    fail "timing at the $corner corner failed, see $work/sta_$corner.log"
  fi
  [[ -s $work/figures_$corner.txt ]] || fail "timing at the $corner corner wrote no figures"
done

# figures
number='-?[0-9]+(\.[0-9]+)?'
figure() {
  local name=$1 file=$2 line
  line=$(grep -E "^$name = " "$file" || true)
  [[ $line =~ ^$name\ =\ ($number)$ ]] || fail "no figure $name in $file"
  echo "${BASH_REMATCH[1]}"
}

violations=$(figure route_violations "$work/figures_slow.txt")
[[ $violations =~ ^[0-9]+$ ]] || fail "route_violations is not a count: $violations"
if [[ -s $reports/5_route_drc.rpt && $violations == 0 ]]; then
  fail "the detailed router's report lists violations that the database does not hold"
fi

echo "route_violations = $violations"
for corner in slow fast; do
  for check in setup hold; do
    name=${check}_slack_${corner}_ns
    value=$(figure "$name" "$work/figures_$corner.txt")
    echo "$name = $value"
  done
done
