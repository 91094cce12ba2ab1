#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_deck.sh : run one bench deck at one corner in its own folder
# -----------------------------------------------------------------------------
# usage: run_deck.sh DECK CORNER CELL [CELL ...]
# The deck includes header.spice and cells.spice from its run folder,
# build/bench/NAME/CORNER, and prints its figures as "name = value".
set -euo pipefail
deck=${1:?usage: run_deck.sh DECK CORNER CELL...}
corner=${2:?usage: run_deck.sh DECK CORNER CELL...}
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
dir=$root/build/bench/$name/$corner
mkdir -p "$dir"

bash "$root/benches/kit_header.sh" "$corner" "${SEED:-}" > "$dir/header.spice"
: > "$dir/cells.spice"
for cell in "$@"; do
  [ -f "$root/spice/$cell.sp" ] || { echo "run_deck.sh: missing spice/$cell.sp" >&2; exit 2; }
  cat "$root/spice/$cell.sp" >> "$dir/cells.spice"
done
cp "$root/$deck" "$dir/deck.sp"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$dir/.spiceinit"

cd "$dir"
if ! ngspice -b deck.sp > run.log 2>&1; then
  tail -20 run.log >&2
  echo "run_deck.sh: ngspice failed on $deck at $corner (log: $dir/run.log)" >&2
  exit 1
fi
if grep -E -i '^(error|.*fatal)|measure.*failed|no such vector' run.log >&2; then
  echo "run_deck.sh: $deck at $corner reported errors (log: $dir/run.log)" >&2
  exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
