#!/bin/bash
# Runs the speed and clamp changes of the decision core one after another, each at the five corners with every
# internal net at its wiring target, and prints each step's figures. Usage: bash benches/explore/core_steps.sh [STEP...]
set -euo pipefail
cd "$(dirname "$0")/../.."
export OMP_NUM_THREADS=1

# WIRING TARGETS, FF
TARGETS="--cap S=37.5 --cap A=24 --cap B=24 --cap N=21 --cap C=8 --cap D=6 --cap H=7.5 --cap E=6 --cap VCL=8 --cap X=3 --cap F=5 --cap G=5"

# STEPS FROM THE DRAWN BLOCK, EACH ADDING ONE CHANGE
declare -A STEPS=(
  [0]="--set M21.net=VDD,VCL,C,VSS --set M30.net=VDD,VCL,C,VSS --set M14.w=3 --set M17.w=3 --set M15.w=2 --set M6.w=2"
  [1]="--set M14.w=3 --set M17.w=3 --set M15.w=2 --set M6.w=2"
  [2]="--set M17.w=3 --set M15.w=2 --set M6.w=2"
  [3]="--set M15.w=2 --set M6.w=2"
  [4]="--set M6.w=2"
  [5]=""
)

steps=("$@")
if [ ${#steps[@]} -eq 0 ]; then steps=(0 1 2 3 4 5); fi
for step in "${steps[@]}"; do
  for corner in tt ss ff sf fs; do
    python3 benches/explore/run.py --design designs/trig.toml $TARGETS ${STEPS[$step]} delay,supply,ramp \
      --corners "$corner" --tag "core_step${step}_$corner" > "build/explore/core_step${step}_$corner.txt" 2>&1 &
  done
  wait
  for corner in tt ss ff sf fs; do
    echo "step $step $(grep -E '^[a-z]+\.(td_[12]pe_od20_ns|idd_low_ua|idd_high_ua|idd_farlow_ua|offset_mv|hyst_mv) ' \
      "build/explore/core_step${step}_$corner.txt" | tr '\n' ' ')"
  done
done
