#!/bin/sh
# Quick setup check of vmc_ctrl at the slow library
# Synthesises with Yosys and ABC and times the netlist in OpenSTA with the flow's constraints, without
# placement or wires, so the slack is an optimistic estimate of the routed one.
set -e
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:-$ROOT/build/quick_timing}
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
mkdir -p "$OUT"

# Synthesise and map
echo "quick_timing: synthesising into $OUT"
yosys -q -l "$OUT/synth.log" -p "read_slang $ROOT/rtl/*.sv; synth -top vmc_ctrl -flatten; \
    dfflibmap -liberty $LIB; abc -D 20000 -liberty $LIB; opt_clean; \
    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
    tee -o $OUT/stat.txt stat -liberty $LIB; write_verilog -noattr $OUT/vmc_ctrl.v"

# Time both clocks
echo "quick_timing: timing at ss_100C_1v60"
QUICK_LIB=$LIB QUICK_OUT=$OUT QUICK_SDC=$ROOT/flow/constraint.sdc \
    sta -no_splash -exit "$ROOT/scripts/quick_timing.tcl" > "$OUT/sta.rpt"
grep -E "Chip area" "$OUT/stat.txt" || true
grep -E "^worst slack|^tns" "$OUT/sta.rpt"
