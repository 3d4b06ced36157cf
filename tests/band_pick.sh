#!/usr/bin/env bash
# band_pick.sh: band_search on hand-made band tables, through benches/band_pick_tb.sv in Icarus.
#
# Run from the project root:  tests/band_pick.sh
# Writes only under build/ (BAND_PICK_OUT, default build/band_pick).
#
# Each tests/cases/band_table_*.txt must give the code nearest 1.00 GHz in that table (the end
# code where 1.00 GHz lies outside the band); the harness's own checks (no unknown output after
# reset, done holds the code) must pass. Then, on the middle table: +dead must end with fail high
# and no done; +live_at (div8 dead, then alive) must fail, restart and pick right; +en_drop
# (en low mid-search, then high) must return the outputs to code 16 / 0 / 0 and pick right.
# Last line: "N passed, N failed"; exit status non-zero if any failed.

set -u

if [ ! -f rtl/band_search.sv ] || [ ! -f benches/band_pick_tb.sv ]; then
  echo "band_pick: run from the project root (rtl/band_search.sv not found)" >&2
  exit 2
fi

out=${BAND_PICK_OUT:-build/band_pick}
case "$out" in
  build/*) ;;
  *) echo "band_pick: BAND_PICK_OUT must lie under build/" >&2; exit 2 ;;
esac
mkdir -p "$out"

pass=0
fail=0
ok()  { pass=$((pass + 1)); echo "PASS $1: $2"; }
bad() { fail=$((fail + 1)); echo "FAIL $1: $2"; }

# one compile for every case
if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/band_pick.vvp" \
     rtl/band_search.sv benches/band_pick_tb.sv > "$out/compile.log" 2>&1; then
  cat "$out/compile.log"
  echo "0 passed, 1 failed"
  exit 1
fi

# nearest code to 1.00 GHz in a table (ties to the lower code, as band_search keeps c)
nearest() {
  awk '/^[[:space:]]*#/ || NF == 0 { next }
       { d = $1 - 1.0; if (d < 0) d = -d
         if (n == 0 || d < best) { best = d; code = n + 0 }
         n++ }
       END { if (n != 32) { print "bad"; exit } print code + 0 }' "$1"
}

# value of "name = value" in a log
field() { sed -n "s/^$2 = //p" "$1" | tail -n 1; }

# run_pick NAME TABLE [PLUSARGS...]: expects the nearest code
run_pick() {
  local name=$1 table=$2; shift 2
  local log="$out/$name.log" want got f cyc rc
  want=$(nearest "$table")
  if [ "$want" = bad ]; then bad "$name" "table $table does not hold 32 values"; return; fi
  vvp -n "$out/band_pick.vvp" +table="$table" "$@" > "$log" 2>&1
  rc=$?
  got=$(field "$log" code); f=$(field "$log" f_pick_ghz); cyc=$(field "$log" cycles)
  if [ $rc -ne 0 ] || [ -z "$got" ]; then
    bad "$name" "harness exit $rc: $(grep -m1 -E 'FATAL|band_pick:' "$log")"
  elif [ "$got" != "$want" ]; then
    bad "$name" "picked code $got ($f GHz), nearest is $want"
  else
    ok "$name" "code $got, f_pick_ghz $f, cycles $cyc"
  fi
}

for table in tests/cases/band_table_*.txt; do
  name=$(basename "$table" .txt)
  run_pick "${name#band_table_}" "$table"
done

mid=tests/cases/band_table_typ_mid.txt

# dead div8: fail high, done never
log="$out/dead.log"
vvp -n "$out/band_pick.vvp" +table="$mid" +dead > "$log" 2>&1
rc=$?
if [ $rc -eq 0 ] && [ "$(field "$log" fail)" = 1 ] && [ "$(field "$log" done)" = 0 ]; then
  ok dead "fail = 1, done = 0 ($(grep -m1 'fail at cycle' "$log" | sed 's/^band_pick: //'))"
else
  bad dead "harness exit $rc: $(grep -m1 -E 'FATAL|band_pick:' "$log")"
fi

# div8 dead for the first 500 cycles, then alive: fail, restart, right pick
run_pick live_at_500 "$mid" +live_at=500

# en dropped mid-approximation and mid-compare, then raised: fresh search, right pick
run_pick en_drop_100 "$mid" +en_drop=100
run_pick en_drop_3000 "$mid" +en_drop=3000

echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
