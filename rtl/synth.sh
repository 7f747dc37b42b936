#!/usr/bin/env bash
set -euo pipefail

repo="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build_dir="${SYNTH_BUILD_DIR:-$repo/build/rtl}"
python="${PYTHON:-$repo/.venv/bin/python}"
liberty="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

for tool in yosys "$python"; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "synth: $tool not found" >&2
        exit 2
    fi
done
if [[ ! -f "$liberty" ]]; then
    echo "synth: missing $liberty" >&2
    exit 2
fi
mkdir -p "$build_dir"

# abc can hang with a long TMPDIR or no TERM
export TMPDIR=/tmp
export TERM="${TERM:-dumb}"

cd "$repo"
yosys -q -l "$build_dir/synth.log" -p "
read_liberty -lib $liberty
read_slang rtl/bit_recovery.sv --top bit_recovery --blackboxed-module bit_recovery_clock_gate
hierarchy -top bit_recovery
techmap -map rtl/clock_gate_map.v
hierarchy -top bit_recovery
synth -top bit_recovery -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
rename -enumerate
check -assert
tee -o $build_dir/bit_recovery_stat.txt stat -liberty $liberty
write_verilog -noattr $build_dir/bit_recovery_synth.v
write_json $build_dir/bit_recovery_synth.json
"

"$python" -m viodemod.logic_current netlist \
    "$build_dir/bit_recovery_synth.json" "$build_dir/bit_recovery_synth.spice"

grep -E "cells$|sky130_fd_sc_hd__(df|dl)" "$build_dir/bit_recovery_stat.txt"
