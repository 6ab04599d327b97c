#!/usr/bin/env bash
# The model bench for signoff's command bench: benches/model.sp at SIGNOFF_CORNER, with that
# corner's card, on the netlist and header that signoff gives, in SIGNOFF_DIR. Its arguments are
# the cards and the compiled model, the locked design's by default.
set -euo pipefail
root=$PWD
corner=${SIGNOFF_CORNER:?signoff sets SIGNOFF_CORNER}
cards=$root/${1:-va/opamp_cards.spice}
osdi=$root/${2:-build/va/opamp.osdi}
[ -f "$osdi" ] || { echo "model: $osdi is missing; make builds it" >&2; exit 1; }
grep -q "^\.model opamp_va_$corner " "$cards" ||
  { echo "model: $cards has no card opamp_va_$corner" >&2; exit 1; }

cd "$SIGNOFF_DIR"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .spiceinit
echo "osdi $osdi" >> .spiceinit
{
  head -n 1 "$root/benches/model.sp"
  cat "$SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 "$root/benches/model.sp" | sed "s/opamp_va_tt\b/opamp_va_$corner/"
} > model.cir
if ! ngspice -b model.cir > model.log 2>&1; then
  cat model.log >&2
  echo "model: ngspice failed at $corner" >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ = ' model.log
