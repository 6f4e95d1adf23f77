#!/bin/sh
# Times `make size` at one worker and at every core, and compares the outputs.
#   usage: sh doc/runs/size_benchmark.sh   (from the root, after make tables)
set -eu

[ -f design/tia.targets.tcl ] || { echo "size_benchmark: run from the project's root" >&2; exit 2; }
[ -s build/tables/index.txt ] || { echo "size_benchmark: no build/tables; run make tables first" >&2; exit 2; }
cores=$(nproc)
work=$(mktemp -d build/size_benchmark.XXXX)
export OMP_NUM_THREADS=1

for jobs in 1 "$cores"; do
    start=$(date +%s.%N)
    make -W design/tia.targets.tcl size SIZE_JOBS="$jobs" > "$work/make_j$jobs.log" 2>&1 \
        || { tail -20 "$work/make_j$jobs.log" >&2; echo "size_benchmark: make size -j $jobs failed" >&2; exit 1; }
    end=$(date +%s.%N)
    cp -r build/size "$work/size_j$jobs"
    awk -v s="$start" -v e="$end" -v j="$jobs" \
        'BEGIN { printf "make size SIZE_JOBS=%s: %.1f s\n", j, e - s }'
done

# same files, byte for byte
for name in tia.sizes.tcl tia.spice predict.csv; do
    cmp -s "$work/size_j1/$name" "$work/size_j$cores/$name" \
        || { echo "size_benchmark: $name differs between 1 and $cores workers" >&2; exit 1; }
done
echo "outputs equal at 1 and $cores workers; candidates: $(grep -c '^candidate: ' "$work/make_j1.log")"
echo "machine: $cores cores, $(uname -m); logs in $work"
