#!/bin/sh
# Times `make tables` at -j 1, -j 2 and every core: sh tools/bench_tables.sh [OUT_ROOT]
# taskset holds -j 1 and -j 2 to one and two cores, so they stand for a
# machine of that size.
set -eu
out_root=${1:-build/bench}
cores=$(nproc)
command -v /usr/bin/time >/dev/null || { echo "bench_tables: /usr/bin/time (Debian package time) is missing" >&2; exit 1; }
command -v taskset >/dev/null || { echo "bench_tables: taskset (Debian package util-linux) is missing" >&2; exit 1; }
mkdir -p "$out_root"

printf 'machine: %s cores, %s\n' "$cores" "$(uname -m)"
printf '%-6s %-10s %-12s %s\n' jobs seconds peak_rss_mb tables_md5
first_seconds=""
first_sum=""
for jobs in 1 2 "$cores"; do
    out="$out_root/tables_j$jobs"
    rm -rf "$out" "$out.runs"
    case $jobs in
        1) pin="taskset -c 0" ;;
        2) pin="taskset -c 0,1" ;;
        *) pin="" ;;
    esac
    /usr/bin/time -f '%e %M' -o "$out_root/time_j$jobs.txt" \
        $pin make --no-print-directory tables TABLE_DIR="$out" TABLE_JOBS="$jobs" > "$out_root/make_j$jobs.out"
    read -r seconds rss_kb < "$out_root/time_j$jobs.txt"
    sum=$(cd "$out" && cat $(cat index.txt | tail -n +2) | md5sum | cut -c1-12)
    printf '%-6s %-10s %-12s %s\n' "$jobs" "$seconds" "$(awk -v k="$rss_kb" 'BEGIN { printf "%.1f", k / 1024 }')" "$sum"
    if [ -z "$first_seconds" ]; then
        first_seconds=$seconds
        first_sum=$sum
    elif [ "$sum" != "$first_sum" ]; then
        echo "bench_tables: the tables of -j $jobs differ from those of -j 1" >&2
        exit 1
    fi
    printf '       speed-up against -j 1: %s\n' "$(awk -v a="$first_seconds" -v b="$seconds" 'BEGIN { printf "%.2f", a / b }')"
done
