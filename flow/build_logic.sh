#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
out=build/logic
mkdir -p "$out"

# RTL FOR D_COSIM
iverilog -g2012 -s sar_ctrl -o "$out/sar_ctrl.vvp" rtl/sar_ctrl.sv

# SYNTHESIS
# abc writes its scratch files under TMPDIR.
TMPDIR=/tmp yosys -q -l "$out/synth.log" -c flow/synth.tcl

# SPICE NETLIST
python3 flow/netlist_to_spice.py "$out/sar_ctrl.json" "$cells" "$out/sar_ctrl.spice"
