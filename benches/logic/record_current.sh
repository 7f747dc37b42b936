#!/usr/bin/env bash
set -euo pipefail

repo="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
python="${PYTHON:-$repo/.venv/bin/python}"
build_dir="${SYNTH_BUILD_DIR:-$repo/build/rtl}"

corner="${1:-tt}"
shift || true
case "$corner" in
    tt)      process=tt; vdd=1.8;  temp=27 ;;
    ss_cold) process=ss; vdd=1.6;  temp=0 ;;
    ff_hot)  process=ff; vdd=1.98; temp=70 ;;
    *) echo "record_current: unknown corner $corner" >&2; exit 2 ;;
esac
run_dir="${LOGIC_RUN_DIR:-$repo/build/runs/logic/current/$corner}"

# Preamble 1010 and pattern 1111 0000 1010 0110, each data edge 0.5 us before a rising edge.
# The side that the logic does not read stops deciding from the first pattern bit, and the
# current is averaged from there.
SYNTH_BUILD_DIR="$build_dir" "$repo/rtl/synth.sh"
cd "$repo"
"$python" -m viodemod.logic_current current \
    --netlist "$build_dir/bit_recovery_synth.spice" \
    --corner "$process" --vdd "$vdd" --temp "$temp" \
    --workdir "$run_dir" "$@"
