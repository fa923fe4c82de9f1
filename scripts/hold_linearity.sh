#!/usr/bin/env bash
# Hold-node linearity record of the drawn core under the lane's output stage
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
record="$root/runs/hold_linearity.txt"
out="${OUT:-build/signoff/hold-linearity}"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
cd "$root"

# run one case of the bench into its own folder
run() {
  local name="$1"; shift
  echo "hold-linearity: $name"
  if ! signoff sim signoff/nephold_core.toml hold_linearity "$@" --out "$out-$name" > "$work/$name.log" 2>&1; then
    echo "hold-linearity: $name failed, see $work/$name.log"
    cat "$work/$name.log"
    exit 1
  fi
}

# the binding corner at both currents, then without the follower load and without the drawn parasitics
run extracted --corner ss_hot --at ibias=40u,50u -j 2 &
run isolated --corner ss_hot --at ibias=40u --at isolate=1 &
wait
run schematic --corner ss_hot --at ibias=40u --schematic &
run corners --corner tt,ss_cold,ff_cold --at ibias=50u -j 2 &
wait

# collect the printed figures
{
  echo "Hold linearity of nephold_core, made by 'make hold-linearity' on $(date -u +%Y-%m-%d) at commit $(git rev-parse --short HEAD)."
  echo "The drawn core is extracted except in the schematic case. isolate=1 drives the followers from ideal copies of the hold nodes."
  for name in extracted isolated corners schematic; do
    grep "^hold_linearity " "$work/$name.log" | sed "s/^/$name: /"
  done
} | tee "$record"
if [ "$(grep -c "hold_sfdr_db=" "$record")" -ne 7 ]; then
  echo "hold-linearity: expected 7 runs in $record"
  exit 1
fi
