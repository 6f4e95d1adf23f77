#!/bin/sh
# CPU minutes of each bench's ngspice runs under a signoff output folder, a line a bench and kind of run.
#   usage: sh tools/bench_runs.sh build/signoff
# A run's time, from its deck to its log's last write, is its CPU time, since signoff starts one run a core.
set -u

[ $# -eq 1 ] || { echo "usage: sh tools/bench_runs.sh SIGNOFF_DIR" >&2; exit 2; }
dir=$1
[ -d "$dir" ] || { echo "bench_runs: no folder $dir" >&2; exit 1; }

found=$(find "$dir" -name run.sp -path '*/spec/*' | wc -l)
[ "$found" -gt 0 ] || { echo "bench_runs: no run folder (*/spec/BENCH/CORNER/run.sp) under $dir" >&2; exit 1; }

# every run: kind, bench, start and end; a run without its log fails the summary
table=$(mktemp) || exit 1
trap 'rm -f "$table"' EXIT
find "$dir" -name run.sp -path '*/spec/*' | sort | while read -r deck; do
    run=$(dirname "$deck")
    bench=$(basename "$(dirname "$run")")
    rel=${run#"$dir"/}
    case $rel in
        tia/spec/*) kind=signoff ;;
        tia.sim.*) kind=report ;;
        *fault*) kind=faults ;;
        *) kind=other ;;
    esac
    if [ -f "$run/run.log" ]; then
        echo "$kind $bench $(stat -c %Y "$deck") $(stat -c %Y "$run/run.log")"
    else
        echo "missing $rel"
    fi
done > "$table"

if grep '^missing ' "$table" >&2; then
    echo "bench_runs: the runs above have no run.log" >&2
    exit 1
fi
printf '%-8s %-10s %5s %12s %10s\n' kind bench runs cpu_minutes longest_s
awk '
    {
        key = $1 " " $2
        seconds[key] += $4 - $3
        runs[key]++
        total[$1] += $4 - $3
        if ($4 - $3 > longest[key]) longest[key] = $4 - $3
    }
    END {
        for (key in seconds) {
            split(key, part, " ")
            printf "%-8s %-10s %5d %12.1f %10d\n", part[1], part[2], runs[key], seconds[key] / 60, longest[key]
        }
        for (kind in total) printf "%-8s %-10s %5s %12.1f\n", kind, "(all)", "", total[kind] / 60
    }' "$table" | sort
