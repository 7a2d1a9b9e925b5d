#!/usr/bin/env bash
# Runs for the datasheet curves, one corner a job, into build/plots
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/plots

jobs=()
for corner in tt ss_cold ff_hot; do
    signoff sim doc/plots/sweeps.toml trim_sweep --corner "$corner" --out "build/plots/trim_$corner" \
        > "build/plots/trim_$corner.log" 2>&1 &
    jobs+=($!)
done
signoff sim signoff/tailtimer.toml model --corner tt --samples 0 --out build/plots/model_tt > build/plots/model_tt.log 2>&1 &
jobs+=($!)
signoff sim signoff/tailtimer.toml convert --corner tt --out build/plots/convert_tt > build/plots/convert_tt.log 2>&1 &
jobs+=($!)

status=0
for job in "${jobs[@]}"; do
    wait "$job" || status=1
done
[ $status -eq 0 ] || { echo "a run for the datasheet curves failed, see build/plots/*.log"; exit 1; }
