#!/usr/bin/env bash
# run_all.sh: the project's own tests (make test). Runs tests/band_pick.sh, tests/held_off.sh,
# tests/test_measure.py (design review RV-2: the measurement code on synthetic records) and
# tests/test_phases.py (the eight-path bench's figures and their spread over a mismatch run, on synthetic
# records) from the project root, sums their closing "N passed, N failed" lines and prints the total as its
# last line; exits non-zero if any test failed or a script gave no closing line.
set -u
cd "$(dirname "$0")/.."
mkdir -p build
pass=0; fail=0
for t in tests/band_pick.sh tests/held_off.sh tests/test_measure.py tests/test_phases.py; do
  echo "== $t"
  out=$("$t" 2>&1); rc=$?
  echo "$out"
  last=$(printf '%s\n' "$out" | grep -E '^[0-9]+ passed, [0-9]+ failed$' | tail -n 1)
  if [ -z "$last" ]; then
    echo "FAIL $t: no closing line (exit $rc)"; fail=$((fail + 1)); continue
  fi
  p=${last%% passed*}; f=${last#*, }; f=${f%% failed*}
  pass=$((pass + p)); fail=$((fail + f))
  [ $rc -ne 0 ] && [ "$f" -eq 0 ] && { echo "FAIL $t: exit $rc"; fail=$((fail + 1)); }
done
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
