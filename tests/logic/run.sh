#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

test=${1:?give bench or reset}
view=${2:-rtl}
case $test in
  bench) top=sar_ctrl_tb; figure=failures ;;
  reset) top=sar_ctrl_reset_tb; figure=unknown_outputs ;;
  *) echo "run.sh: unknown test $test" >&2; exit 2 ;;
esac

out=${SIGNOFF_DIR:-build/logic/tests}
mkdir -p "$out"

# DESIGN VIEW
case $view in
  rtl)
    sources=(rtl/sar_ctrl.sv)
    defines=()
    ;;
  gates)
    # The gate netlist comes from flow/build_logic.sh. The kit's functional
    # cell models give every cell a delay of 1 ns.
    : "${PDK_ROOT:?PDK_ROOT must point at the kit}"
    models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    sources=("$models/primitives.v" "$models/sky130_fd_sc_hd.v" build/logic/sar_ctrl.v)
    defines=(-DFUNCTIONAL "-DUNIT_DELAY=#1" -DGATE_VIEW)
    for file in "${sources[@]}"; do
      [[ -f $file ]] || { echo "run.sh: $file is missing" >&2; exit 2; }
    done
    ;;
  *) echo "run.sh: unknown view $view" >&2; exit 2 ;;
esac

# COMPILE AND RUN
iverilog -g2012 "${defines[@]}" -s "$top" -o "$out/$top.$view.vvp" \
  "${sources[@]}" "tests/logic/$top.sv" 2> "$out/$top.$view.compile.log" \
  || { cat "$out/$top.$view.compile.log" >&2; exit 2; }
vvp -n "$out/$top.$view.vvp" | tee "$out/$top.$view.log"

grep -Eq "^$figure = [0-9]+$" "$out/$top.$view.log" \
  || { echo "run.sh: no $figure line in the output" >&2; exit 2; }

# The reset cases count their own failures, and any of them fails the test.
if [[ $test == reset ]]; then
  failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$top.$view.log")
  [[ $failures =~ ^[0-9]+$ ]] || { echo "run.sh: no failures line in the output" >&2; exit 2; }
  (( failures == 0 )) || { echo "run.sh: $failures reset case failures" >&2; exit 1; }
fi
