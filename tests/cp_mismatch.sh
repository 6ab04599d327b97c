#!/usr/bin/env bash
# The UP and DN currents of the charge pump at tt and VCTRL = 0.9 V, held within 2 % of each other:
# the check that the planted fault without the UP cascode (MP2's drain straight on PU) must fail.
# The first argument is the configuration; the others go to signoff sim, for example
# --schematic -D netlist=FOLDER for a netlist that is not the committed one.
set -euo pipefail
config=${1:-signoff/chargepump.toml}
shift || true
limit=2

# signoff sim exits non-zero when a row misses, so its status is left to the figure below
log=$(signoff sim "$config" cp --corner tt --at vctrl=0.9 "$@" 2>&1) || true
figure=$(printf '%s\n' "$log" | sed -n 's/^cp tt vctrl=0\.9:.*mismatch_pct=\([^,]*\).*/\1/p' | head -n 1)
if [ -z "$figure" ]; then
  printf '%s\n' "$log" >&2
  echo "cp_mismatch: the cp bench printed no mismatch_pct at tt and vctrl = 0.9 V" >&2
  exit 1
fi
echo "mismatch_pct = $figure (tt, vctrl = 0.9 V, limit +-$limit %)"
awk -v x="$figure" -v limit="$limit" 'BEGIN { exit !(x <= limit && x >= -limit) }' ||
  { echo "cp_mismatch: |mismatch_pct| exceeds $limit %" >&2; exit 1; }
