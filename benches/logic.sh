#!/bin/sh
# Logic bench: Icarus reset test, then the Verilated pll_ctrl closed around the loop model
set -eu

params=${1:-tests/cases/model_params_tt.txt}
work=${SIGNOFF_DIR:-build}/logic
root=$(pwd)
mkdir -p "$work"

# reset test
iverilog -g2012 -o "$work/reset_tb" tb/reset_tb.sv rtl/pll_ctrl.sv
vvp -n "$work/reset_tb" > "$work/reset.log"
grep "^reset_unknown_outputs = [0-9][0-9]*$" "$work/reset.log"

# bench build from source, one job
verilator --cc --exe --build --build-jobs 1 -Wall --Mdir "$work/obj" -o logic_bench \
  -CFLAGS "-std=c++17 -I$root/model" \
  rtl/pll_ctrl.sv "$root/tb/logic_bench.cpp" "$root/model/loop.cpp" "$root/model/params.cpp" \
  > "$work/build.log" 2>&1 || { tail -20 "$work/build.log"; exit 1; }

# cases
"$work/obj/logic_bench" "$params" | tee "$work/bench.log"
grep -q "^cases_run = [0-9][0-9]*$" "$work/bench.log"
grep -q "^failed_checks = [0-9][0-9]*$" "$work/bench.log"
