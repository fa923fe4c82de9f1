#!/usr/bin/env bash
# Show that the operating-point checks void a run without keepers
set -uo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
record="$root/runs/keeper_check.txt"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# plant one case in a fresh copy and run one bench on it
check() {
  local case="$1" bench="$2" expect="$3"
  local copy="$work/$case-$bench"
  rsync -a --exclude build --exclude scratch --exclude .git "$root/" "$copy/"
  mkdir -p "$copy/build"
  cp -r "$root/build/cosim" "$root/build/wells" "$root/build/gds" "$copy/build/"
  if ! (cd "$copy" && patch -s -p1 < "tests/cases/$case.patch"); then
    echo "$case, $bench: NOT voided: the patch failed"
    return
  fi
  local out log
  out="$(cd "$copy" && signoff sim signoff/nephold.toml "$bench" --corner tt 2>&1)"
  log="$(find "$copy/build/signoff" -path "*$bench/tt/run.log" | head -1)"
  if [ -n "$log" ] && grep -q "^Error: $expect" "$log"; then
    echo "$case, $bench: voided as expected: $(grep -m1 "^Error: $expect" "$log")"
  else
    echo "$case, $bench: NOT voided: $(echo "$out" | head -1)"
  fi
}

# each bench must print the expected Error line and no figure
{
  echo "Keeper check at tt, made by 'make keeper-check' on $(date -u +%Y-%m-%d), each case of tests/cases applied to its own copy."
  check no_keepers feedthrough "hold nodes in the operating point differ from the transient"
  check no_keepers noise "boosted gates in the operating point differ from the transient"
  check no_well_keepers noise "switch wells in the operating point differ from the transient"
} | tee "$record"
! grep -q "NOT voided" "$record"
