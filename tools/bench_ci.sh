#!/bin/sh
# CI's stage minutes on a clean clone pinned to some cores, and the minutes of each bench's runs.
#   usage: sh tools/bench_ci.sh CORES [COMMIT]     e.g. sh tools/bench_ci.sh 0,1
# A benchmark, not a test. The clone is kept beside the project (../ci-bench-CORES) for its logs.
set -u

die() { echo "bench_ci: $*" >&2; exit 1; }

[ $# -ge 1 ] && [ $# -le 2 ] || { echo "usage: sh tools/bench_ci.sh CORES [COMMIT]" >&2; exit 2; }
cores=$1 commit=${2:-HEAD}
case $cores in
    *[!0-9,-]*|'') die "CORES must be a taskset list such as 0,1 or 0-7, not '$cores'" ;;
esac
command -v taskset >/dev/null || die "taskset is not on PATH"
root=$(cd "$(dirname "$0")/.." && pwd)
git -C "$root" rev-parse --verify -q "$commit^{commit}" >/dev/null || die "no commit '$commit'"

# clean clone, empty HOME
clone=$(dirname "$root")/ci-bench-$(echo "$cores" | tr ',' '_')
rm -rf "$clone"
git clone -q "$root" "$clone" || die "cannot clone into $clone"
git -C "$clone" checkout -q "$commit" || die "cannot check out $commit"
home=$(mktemp -d) || die "cannot make a HOME"
log=$clone/ci.log

start=$(date +%s)
(cd "$clone" && HOME=$home CI=true taskset -c "$cores" /usr/bin/time -f "ci_cpu_s %U %S" bash .ci/run) > "$log" 2>&1
rc=$?
end=$(date +%s)

echo "# CI of $(git -C "$clone" rev-parse --short HEAD) on cores $cores, $(date -u +%Y-%m-%d), exit $rc"
echo "ci_minutes = $(awk -v s="$start" -v e="$end" 'BEGIN { printf "%.1f", (e - s) / 60 }')"
grep '^CI minutes:' "$log" || echo "bench_ci: CI printed no stage minutes (see $log)" >&2
awk '/^ci_cpu_s/ { printf "ci_cpu_minutes = %.1f\n", ($2 + $3) / 60 }' "$log"
echo "last line of signoff run: $(grep -E '^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)' "$log" | tail -1)"

# minutes of each bench, from the run folders of signoff run and the tt report
sh "$root/tools/bench_runs.sh" "$clone/build/signoff"
exit $rc
