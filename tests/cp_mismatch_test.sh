#!/usr/bin/env bash
# Tests of tests/cp_mismatch.sh with a stand-in for signoff sim that prints a given cp line: a
# figure just inside and just past 2 % either way, and a run that prints no figure, must fail.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

expect() {
  local want=$1 line=$2
  printf '#!/usr/bin/env bash\nprintf "%%s\\n" "%s"\nexit 1\n' "$line" > "$work/signoff"
  chmod +x "$work/signoff"
  if PATH="$work:$PATH" bash "$root/tests/cp_mismatch.sh" signoff/chargepump.toml > "$work/out" 2>&1; then
    got=pass
  else
    got=fail
  fi
  if [ "$got" != "$want" ]; then
    echo "cp_mismatch_test: '$line' should $want, it did $got:" >&2
    cat "$work/out" >&2
    status=1
  fi
}

expect pass "cp tt vctrl=0.9: mismatch_pct=1.99, wake_step_mv=-1.2"
expect fail "cp tt vctrl=0.9: mismatch_pct=2.01, wake_step_mv=-1.2"
expect pass "cp tt vctrl=0.9: mismatch_pct=-1.99, wake_step_mv=-1.2"
expect fail "cp tt vctrl=0.9: mismatch_pct=-2.01, wake_step_mv=-1.2"
expect fail "cp tt vctrl=0.6: mismatch_pct=0.1, wake_step_mv=-1.2"
expect fail "ngspice: error"
expect fail "cp tt vctrl=0.9: mismatch_pct=two, wake_step_mv=-1.2"
[ $status = 0 ] && echo "cp_mismatch_test: 7 cases as expected"
exit $status
