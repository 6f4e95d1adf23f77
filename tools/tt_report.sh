#!/bin/sh
# The tt figure report of `make`, from one `signoff sim` of the named benches.
#   usage: sh tools/tt_report.sh ac noise op > build/report/tt.txt
set -u
[ $# -gt 0 ] || { echo "tt_report: no bench named" >&2; exit 2; }
echo "# tt figures of the benches on the extracted layout"
echo "# made by: signoff sim signoff/tia.toml BENCH ... --corner tt --samples 0 (tools/tt_report.sh)"
echo "# a missed row here is not a sign-off verdict: only signoff run gives one"

# every bench in one run, so that signoff runs them side by side
out=$(signoff sim signoff/tia.toml "$@" --corner tt --samples 0 2>&1)
rc=$?
printf '%s\n' "$out"

# A missed row exits non-zero too and is a figure here, and so does a row
# not measured that stands in pending. A bench without a figure line, a run
# that printed an error in place of its figures, another row not measured,
# or an exit that neither explains, fails the report.
status=0
for b in "$@"; do
    if ! printf '%s\n' "$out" | grep -q "^$b tt[^:]*: [a-z_0-9]*=[-0-9.e+]*"; then
        echo "tt_report: bench $b printed no figure line (exit $rc)" >&2
        status=1
    fi
    voided=$(printf '%s\n' "$out" | grep "^$b tt[^:]*: " | grep -v "^$b tt[^:]*: [a-z_0-9]*=[-0-9.e+]*")
    if [ -n "$voided" ]; then
        echo "tt_report: a run of bench $b printed no figures: $voided" >&2
        status=1
    fi
done
# a row not measured is one whose bench does not print it yet, which only
# signoff/pending (PENDING in the tests) may excuse
pending=${PENDING:-signoff/pending}
excused=0
for row in $(printf '%s\n' "$out" | sed -n 's/^row \([a-z_0-9]*\), not measured:.*/\1/p'); do
    if [ -f "$pending" ] && grep -q "^tia:spec:$row " "$pending"; then
        echo "# row $row is not measured and stands in $pending"
        excused=1
    else
        echo "tt_report: a row was not measured: $row" >&2
        status=1
    fi
done
if [ "$rc" -ne 0 ] && [ "$excused" -eq 0 ] && ! printf '%s\n' "$out" | grep -q "^row [a-z_0-9]*, missed:"; then
    echo "tt_report: signoff sim exited $rc with no missed row" >&2
    status=1
fi
exit $status
