#!/usr/bin/env bash
# Solver convergence record at tt
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
record="$root/runs/convergence.txt"
work="$(mktemp -d)"
copy="$work/nephold"

# copy the project and tighten every solver setting ten times
echo "convergence: copying the project to $copy"
rsync -a --exclude build --exclude scratch --exclude .git "$root/" "$copy/"
mkdir -p "$copy/build"
cp -r "$root/build/cosim" "$root/build/wells" "$root/build/gds" "$copy/build/"
sed -i 's/reltol=1e-4 vntol=1e-7 abstol=1e-12 chgtol=1e-14/reltol=1e-5 vntol=1e-8 abstol=1e-13 chgtol=1e-15/' "$copy/benches/supply.inc"
sed -i 's/^tran 10p \([0-9.]*n\) 0 10p/tran 10p \1 0 1p/' "$copy/benches/sfdr.sp" "$copy/benches/offset.sp"
grep -q "reltol=1e-5" "$copy/benches/supply.inc" || { echo "convergence: options not tightened"; exit 1; }
for deck in sfdr offset; do
  grep -q "^tran 10p [0-9.]*n 0 1p" "$copy/benches/$deck.sp" || { echo "convergence: step of $deck not tightened"; exit 1; }
done

# run both benches at both settings, four runs side by side
for bench in sfdr offset; do
  echo "convergence: $bench at the project's and at ten times tighter settings"
  (cd "$root" && signoff sim signoff/nephold.toml "$bench" --corner tt --samples 0) > "$work/$bench.normal.log" 2>&1 &
  (cd "$copy" && signoff sim signoff/nephold.toml "$bench" --corner tt --samples 0) > "$work/$bench.tight.log" 2>&1 &
done
wait

# record the figures side by side
{
  echo "Convergence run at tt, made by 'make convergence' on $(date -u +%Y-%m-%d)."
  echo "Project settings: reltol 1e-4, vntol 1e-7, abstol 1e-12, chgtol 1e-14, maximum step 10 ps."
  echo "Tight settings: reltol 1e-5, vntol 1e-8, abstol 1e-13, chgtol 1e-15, maximum step 1 ps, output on the same 10 ps grid."
  echo "Both offset runs read the nominal sample on the bench's 0.2 mV ramp, so an offset change below one ramp step does not show."
  for bench in sfdr offset; do
    echo "$bench, project settings: $(head -1 "$work/$bench.normal.log")"
    echo "$bench, tight settings:   $(head -1 "$work/$bench.tight.log")"
  done
} > "$record"
python3 "$root/scripts/convergence_check.py" "$work" >> "$record" || status=$?
cat "$record"
exit "${status:-0}"
