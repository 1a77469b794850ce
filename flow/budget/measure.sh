#!/usr/bin/env bash
# Wall time of each step of the main job and the tests, on a fresh clone with an empty HOME.
# Usage: flow/budget/measure.sh CLONE_DIR RESULT_CSV
set -euo pipefail
source_repo=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
clone=$1
result=$2
rm -rf "$clone"
git clone -q "$source_repo" "$clone"
home=$(mktemp -d)
cd "$clone"
echo "step,seconds,exit" > "$result"
for step in build/venv/installed test cells block extract coupling char crosscheck signoff benchcheck droopcheck; do
  start=$(date +%s.%N)
  status=0
  HOME=$home make "$step" > "build.$(basename "$step").log" 2>&1 || status=$?
  stop=$(date +%s.%N)
  awk -v step="$step" -v start="$start" -v stop="$stop" -v status="$status" 'BEGIN { printf "%s,%.1f,%s\n", step, stop - start, status }' >> "$result"
done
grep -E '^(PASS|FAIL|OPEN|ERROR) ' build.signoff.log | awk '{print "signoff " $2 "," $(NF-1) ",0"}' >> "$result"
