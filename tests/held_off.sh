#!/usr/bin/env bash
# held_off.sh: design review DR-4. The whole macro with en held low must give no start-up value.
# Runs tests/cases/tb_vco_held_off.sp at typical through signoff's simulator, then the tb_vco post
# script on its record; passes when the script prints "start_ns: no value" and exits non-zero.
# Run from the project root. Last line: "N passed, N failed".
set -u
out=build/signoff/held_off.sim.held_off/spec/held_off/typ
signoff sim tests/cases/held_off.toml held_off --corner typ > build/held_off.log 2>&1
if [ ! -f "$out/tb_vco.dat" ]; then
  echo "FAIL held_off: the run left no record; see build/held_off.log"
  echo "0 passed, 1 failed"
  exit 1
fi
SIGNOFF_VDD=1.2 python3 benches/tb_vco_post.py "$out" > build/held_off.post.log 2>&1
rc=$?
if [ $rc -ne 0 ] && grep -q "^start_ns: no value" build/held_off.post.log && ! grep -q "^start_ns = " build/held_off.post.log; then
  echo "PASS held_off: $(grep '^start_ns' build/held_off.post.log)"
  echo "1 passed, 0 failed"
else
  echo "FAIL held_off: the post script gave a start-up value or no reason; see build/held_off.post.log"
  echo "0 passed, 1 failed"
  exit 1
fi
