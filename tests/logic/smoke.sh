#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

case ${1:-cosim} in
  cosim) deck=cosim_smoke; expected=("code = 700") ;;
  gates) deck=gates_smoke; expected=("code = 300" "comp_clk_rises = 20") ;;
  *) echo "smoke.sh: unknown deck $1" >&2; exit 2 ;;
esac
for file in build/logic/sar_ctrl.vvp build/logic/sar_ctrl.spice; do
  [[ -f $file ]] || { echo "smoke.sh: $file is missing, run flow/build_logic.sh" >&2; exit 2; }
done

run=build/logic/smoke
mkdir -p "$run"
ln -sf ../sar_ctrl.vvp "$run/sar_ctrl.vvp"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$run/.spiceinit"

# RUN
# Icarus runs inside the ngspice process, so its CPU time is counted too.
cd "$run"
/usr/bin/time -f "cpu_s = %U" -o "$deck.cpu" ngspice -b "../../../tests/logic/$deck.sp" > "$deck.raw" 2>&1 \
  || { tail -20 "$deck.raw" >&2; exit 1; }
tr '\r' '\n' < "$deck.raw" | grep -v 'Reference value' > "$deck.log"
grep -E '^[a-z_0-9]+ = ' "$deck.log" || true
cat "$deck.cpu"

# CHECK
for line in "${expected[@]}"; do
  grep -qx "$line" "$deck.log" || { echo "smoke.sh: expected $line" >&2; exit 1; }
done
