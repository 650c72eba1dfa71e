#!/usr/bin/env bash
# Runs of the study decks of report "Review 2: shared driver on diffusion inputs, current through
# data pins": one ngspice process, one thread, one folder per run.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?study_run: PDK_ROOT is not set}"
# the machine's environment says sky130A; the kit's .spiceinit reads PDK
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
need() { [ -f "$1" ] || { echo "study_run: missing $1"; exit 1; }; }
need "$spiceinit"

# run NAME DECK LIB VDD TEMP: corner.inc in the run folder holds the corner; the deck includes it
run() {
  local dir=${STUDY_OUT:-$root/build/study}/$1 deck=$2
  [[ $deck == /* ]] || deck=$root/benches/$deck
  need "$deck"
  rm -rf "$dir"; mkdir -p "$dir"
  cp "$spiceinit" "$dir/.spiceinit"
  printf '.lib cornerMOSlv.lib %s\n.param vdd=%s\n.temp %s\n' "$3" "$4" "$5" > "$dir/corner.inc"
  if ! (cd "$dir" && ngspice -b "$deck" > ngspice.log 2> ngspice.err); then
    echo "study_run: $1: ngspice exited non-zero (see $dir/ngspice.log)"; exit 1
  fi
  # each figure is its own vector (no stale value); every one the deck echoes must come back as a number
  local name names
  names=$(sed -n 's/^echo "\([a-z0-9_]*\) = \$&\1"$/\1/p' "$deck")
  [ -n "$names" ] || { echo "study_run: $1: $deck echoes no figures"; exit 1; }
  for name in $names; do
    grep -Eq "^$name = -?[0-9.]+([eE][-+]?[0-9]+)?\$" "$dir/ngspice.log" \
      || { echo "study_run: $1: measurement $name missing or failed (see $dir/ngspice.log)"; exit 1; }
  done
  grep -E '^[a-z0-9_]+ = ' "$dir/ngspice.log" > "$dir/figures.txt"
  echo "study_run: $1: $(wc -l < "$dir/figures.txt") figures in $dir/figures.txt"
}

net=$root/build/extracted/cpl_xor2_1.spice
shared_driver() { need "$net"; run shared_driver study_shared_driver.sp mos_tt 1.2 25; }
data_pin() {
  need "$net"
  run data_pin_current_typ study_data_pin_current.sp mos_tt 1.2 25
  run data_pin_current_slow study_data_pin_current.sp mos_ss 1.08 125
}
case "${1:-all}" in
  shared_driver) shared_driver ;;
  data_pin) data_pin ;;
  all) shared_driver; data_pin ;;
  run) shift; (($# == 5)) || { echo "study_run: run NAME DECK LIB VDD TEMP"; exit 1; }; run "$@" ;;
  *) echo "study_run: unknown case $1 (shared_driver, data_pin, all, run)"; exit 1 ;;
esac
