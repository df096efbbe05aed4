#!/bin/bash
# Runs the clamp and speed steps of the decision core, each at the five corners on the sign-off decks with every
# internal net at its wiring target, and prints each step's figures. Usage: bash benches/explore/core_steps.sh [STEP...]
set -euo pipefail
cd "$(dirname "$0")/../.."
export OMP_NUM_THREADS=1
JOBS=${JOBS:-4}
BUILD=${BUILD:-build/core_steps}

# WIRING TARGETS, FF
# The check holds the nets at their targets and leaves the coupling out, so the design's own tables are dropped.
TARGETS="--no-wiring --cap S=37.5 --cap A=24 --cap B=24 --cap N=21 --cap C=8 --cap D=6 --cap H=7.5 --cap E=6 --cap VCL=8
  --cap X=3 --cap F=5 --cap G=5"

# STEPS FROM THE DRAWN BLOCK, EACH ADDING ONE CHANGE
declare -A STEPS=(
  [0]="--set M21.net=VDD,VCL,C,VSS --set M30.net=VDD,VCL,C,VSS --set M14.w=3 --set M17.w=3 --set M15.w=2 --set M6.w=2"
  [1]="--set M14.w=3 --set M17.w=3 --set M15.w=2 --set M6.w=2"
  [2]="--set M17.w=3 --set M15.w=2 --set M6.w=2"
  [3]="--set M15.w=2 --set M6.w=2"
  [4]="--set M6.w=2"
  [5]=""
)

# VIN 100 mV below the lower VTH, in place of the supply bench's undershoot state
FAR_BELOW=0.27

steps=("$@")
if [ ${#steps[@]} -eq 0 ]; then steps=(0 1 2 3 4 5); fi
for step in "${steps[@]}"; do
  echo "STEP $step"
  python3 -m chrel.runs designs/trig.toml delay,ramp,supply --corners tt,ss,ff,sf,fs $TARGETS ${STEPS[$step]} \
    --jobs "$JOBS" --build "$BUILD/step$step"
  python3 -m chrel.runs designs/trig.toml supply --corners tt,ss,ff,sf,fs $TARGETS ${STEPS[$step]} \
    --param vin_under=$FAR_BELOW --jobs "$JOBS" --build "$BUILD/step${step}_far"
done
