#!/bin/sh
# Runs one mismatch bench of tusfold/bench.py over seeds 1..SAMPLES, JOBS at a time, each seed in its own folder
# (build/bench/BENCH_sN, an absolute path: ngspice reads the cells' netlist from the run folder), and prints each
# seed's output in the order of the seeds after a "seed = N" line; exits non-zero if any seed failed. Used by the
# Makefile's records: scripts/seeds.sh BENCH CORNER SAMPLES JOBS
set -u
[ $# -eq 4 ] || { echo "usage: scripts/seeds.sh BENCH CORNER SAMPLES JOBS" >&2; exit 2; }
bench=$1 corner=$2 samples=$3 jobs=$4
python=${PYTHON:-python3}
out=build/records/$bench-$corner
rm -rf "$out"; mkdir -p "$out"
seq 1 "$samples" | xargs -P "$jobs" -I{} sh -c \
  "$python -m tusfold.bench $bench --corner $corner --seed {} --out $PWD/build/bench/${bench}_s{} > $out/{}.out 2>&1; echo \$? > $out/{}.rc"
status=0
for s in $(seq 1 "$samples"); do
  echo "seed = $s"
  cat "$out/$s.out"
  [ "$(cat "$out/$s.rc" 2>/dev/null)" = 0 ] || { echo "seed $s failed"; status=1; }
done
exit $status
