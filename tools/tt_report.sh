#!/bin/sh
# The tt figure report of `make`: runs `signoff sim` for each bench named on
# the command line at tt on the extracted netlist, and prints what it prints.
# A missed row is a figure of the report, not an error of the build (the
# verdict is `signoff run`'s); signoff sim exits non-zero then. The report
# fails when a bench prints no figure line "BENCH tt...: name=value", or when
# it exits non-zero with no missed row to explain it.
#   usage: sh tools/tt_report.sh ac noise op > build/report/tt.txt
set -u
[ $# -gt 0 ] || { echo "tt_report: no bench named" >&2; exit 2; }
echo "# tt figures of the benches on the extracted layout"
echo "# made by: signoff sim signoff/tia.toml BENCH --corner tt --samples 0 (tools/tt_report.sh)"
echo "# a missed row here is not a sign-off verdict: only signoff run gives one"
status=0
for b in "$@"; do
    out=$(signoff sim signoff/tia.toml "$b" --corner tt --samples 0 2>&1)
    rc=$?
    printf '%s\n' "$out"
    if ! printf '%s\n' "$out" | grep -q "^$b tt[^:]*: [a-z_0-9]*=[-0-9.e+]*"; then
        echo "tt_report: bench $b printed no figure line (exit $rc)" >&2
        status=1
    elif [ "$rc" -ne 0 ] && ! printf '%s\n' "$out" | grep -q "^row [a-z_0-9]*, missed:"; then
        echo "tt_report: bench $b exited $rc with no missed row" >&2
        status=1
    fi
done
exit $status
