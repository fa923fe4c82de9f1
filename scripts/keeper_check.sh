#!/usr/bin/env bash
# Show that the operating-point checks void a run without keepers
set -uo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
record="$root/runs/keeper_check.txt"
work="$(mktemp -d)"
copy="$work/nephold"

# plant the missing keepers in a copy
rsync -a --exclude build --exclude scratch --exclude .git "$root/" "$copy/"
mkdir -p "$copy/build"
cp -r "$root/build/cosim" "$root/build/wells" "$copy/build/"
(cd "$copy" && patch -p1 < tests/cases/no_keepers.patch) || { echo "keeper_check: patch failed"; exit 1; }

# each bench must print its Error line and no figure
status=0
{
  echo "Keeper check at tt, made by 'make keeper-check' on $(date -u +%Y-%m-%d), with tests/cases/no_keepers.patch applied to a copy."
  for bench in feedthrough noise; do
    out="$(cd "$copy" && signoff sim signoff/nephold.toml "$bench" --corner tt 2>&1)"
    log="$(find "$copy/build/signoff" -path "*$bench/tt/run.log" | head -1)"
    if [ -n "$log" ] && grep -q "^Error: .*differ from the transient" "$log"; then
      echo "$bench: voided as expected: $(grep -m1 '^Error: .*differ' "$log")"
    else
      echo "$bench: NOT voided: $(echo "$out" | head -1)"
      status=1
    fi
  done
} | tee "$record"
grep -q "NOT voided" "$record" && status=1
exit $status
