#!/bin/sh
# Sequencer testbench and reset test in Icarus, from the project root
set -u

dir=${SIGNOFF_DIR:-build/seq_tb}
mkdir -p "$dir" || exit 1

# compile, run, and pass on the figure that the bench prints last
run() {
  name=$1
  figure=$2
  shift 2

  if ! iverilog -g2012 -o "$dir/$name.vvp" "$@" >"$dir/$name.compile.log" 2>&1; then
    cat "$dir/$name.compile.log"
    echo "$name: compile failed"
    exit 1
  fi

  vvp -n "$dir/$name.vvp" >"$dir/$name.log" 2>&1
  status=$?
  grep -v -e '^model ' -e "^$figure = " "$dir/$name.log"
  if [ "$status" -ne 0 ]; then
    echo "$name: simulation failed with exit status $status"
    exit 1
  fi

  # A bench that stopped early has not printed its figure exactly once.
  if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$dir/$name.log")" -ne 1 ]; then
    echo "$name: no $figure at the end of the run"
    exit 1
  fi
  grep "^$figure = " "$dir/$name.log"
}

run seq_tb failures rtl/sequencer.sv model/dartcol_model.sv tb/seq_tb.sv
run seq_reset_tb unknown_outputs rtl/sequencer.sv tb/seq_reset_tb.sv
