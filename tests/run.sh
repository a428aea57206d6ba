#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# run.sh    The project's tests, as make test runs them
# ------------------------------------------------------------------------------------------
# A suite that cannot run counts as failed.
set -uo pipefail
cd "$(dirname "$0")/.."
passed=0 failed=0
mkdir -p build/tests

echo "== pytest"
if python3 -m pytest -q tests 2>&1 | tee build/tests/pytest.log; then :; fi
line=$(grep -E '^[0-9]+ (passed|failed)|^=+ .*(passed|failed)' build/tests/pytest.log | tail -1 || true)
p=$(grep -oE '[0-9]+ passed' <<<"$line" | grep -oE '[0-9]+' || echo 0)
f=$(grep -oE '[0-9]+ (failed|errors?)' <<<"$line" | awk '{s += $1} END {print s + 0}')
[ -n "$line" ] || f=1
passed=$((passed + p)); failed=$((failed + ${f:-0}))

echo "== logic bench (Icarus)"
if make -s logic 2>&1 | tee build/tests/logic.log; then passed=$((passed + 1)); else failed=$((failed + 1)); fi

# Configurations: every signoff/*.toml that no other file only includes.
for config in signoff/*.toml; do
  name=$(basename "$config")
  if grep -lqs "include *= *\"signoff/$name\"" signoff/*.toml; then continue; fi
  echo "== signoff run $config"
  if signoff run "$config" 2>&1 | tee "build/tests/$(basename "$config" .toml).signoff.log"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
  fi
done

echo "== signoff/pending: what is not met or not built yet"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
