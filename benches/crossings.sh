#!/bin/bash
# Runs the delay, ramp and supply benches on the extracted block at the crossings of signoff/trig_crossings.toml.
# Outside CI, after `make signoff`. Usage: bash benches/crossings.sh [CORES]
set -euo pipefail
cd "$(dirname "$0")/.."
corners=$(grep -A1 '^\[\[corner\]\]' signoff/trig_crossings.toml | sed -n 's/^name = "\(.*\)"/\1/p' | paste -sd,)
signoff sim signoff/trig_crossings.toml delay ramp supply --corner "$corners" --out build/crossings -j "${1:-2}"
