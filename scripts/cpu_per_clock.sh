#!/usr/bin/env bash
# CPU per clock of the whole-circuit benches at tt
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
record="$root/runs/cpu_per_clock.txt"
work="$(mktemp -d)"
cd "$root"

# write each deck at tt through the sign-off tool, nominal sample
# signoff sim exits non-zero on a missed row, so the run is judged by its figures.
for bench in sfdr offset; do
  echo "cpu_per_clock: signoff sim $bench at tt"
  signoff sim signoff/nephold.toml "$bench" --corner tt --samples 0 > "$work/$bench.sim.log" 2>&1 || true
  if ! head -1 "$work/$bench.sim.log" | grep -q "^$bench tt: "; then
    cat "$work/$bench.sim.log"
    echo "cpu_per_clock: $bench gave no figures"
    exit 1
  fi
done

# rerun each deck alone and take ngspice's user time
{
  echo "CPU per clock at tt, made by 'make cpu' on $(date -u +%Y-%m-%d): each deck that signoff sim wrote, rerun alone by ngspice on an idle machine, user time over the clocks simulated."
  for bench in sfdr offset; do
    folder="build/signoff/nephold.sim.$bench/spec/$bench/tt"
    [[ -f "$folder/run.sp" ]] || { echo "cpu_per_clock: no deck in $folder" >&2; exit 1; }
    stop_ns="$(sed -n 's/^tran 10p \([0-9.]*\)n 0 10p.*/\1/p' "$folder/run.sp")"
    [[ -n "$stop_ns" ]] || { echo "cpu_per_clock: no tran line in $folder/run.sp" >&2; exit 1; }
    (cd "$folder" && /usr/bin/time -f "%U" -o "$work/$bench.time" ngspice -b run.sp > "$work/$bench.rerun.log" 2>&1)
    rm -f "$folder/sfdr.raw"
    seconds="$(cat "$work/$bench.time")"
    python3 -c "import sys; s, t = float(sys.argv[1]), float(sys.argv[2]); print(f'$bench: {s:.1f} s of CPU over {t / 4:.1f} clocks, {s / (t / 4):.2f} s a clock')" "$seconds" "$stop_ns"
  done
} > "$record"
cat "$record"
