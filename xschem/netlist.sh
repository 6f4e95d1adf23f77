#!/bin/sh
# netlist.sh SCH OUTDIR OUTNAME MODE: one xschem schematic to OUTDIR/OUTNAME.
#   MODE subckt: the top cell as `.subckt CELL PORTS` (the LVS schematic);
#   MODE bench:  a plain top-level deck.
# Sizes come from design/tia.sizes.tcl, sourced before the schematic loads.
# xschem's exit code is no verdict (design review R1): the netlist itself is
# checked, written under a temporary name and moved into place only when good.
set -u

fail() { echo "netlist.sh: $*" >&2; exit 1; }

[ $# -eq 4 ] || { echo "usage: sh xschem/netlist.sh SCH OUTDIR OUTNAME subckt|bench" >&2; exit 2; }
sch=$1 outdir=$2 outname=$3 mode=$4
case $mode in
    subckt) top_is_subckt="set top_is_subckt 1; " ;;
    bench)  top_is_subckt="" ;;
    *) echo "netlist.sh: MODE must be subckt or bench, not '$mode'" >&2; exit 2 ;;
esac

here=$(cd "$(dirname "$0")" && pwd)
sizes=$here/../design/tia.sizes.tcl
# always the IHP kit: the machine's default PDK is another kit
export PDK=ihp-sg13g2
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
xschemrc=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
[ -f "$xschemrc" ] || fail "no xschemrc at $xschemrc (PDK_ROOT=$PDK_ROOT, PDK=$PDK)"
[ -f "$sch" ] || fail "no schematic $sch"
[ -f "$sizes" ] || fail "no sizes file $sizes"
# a sizes file that does not parse would only show as '?' values in the netlist
echo 'source [lindex $argv 0]; if {![info exists tia_sizes] || [catch {dict size $tia_sizes}]} {exit 1}' |
    tclsh /dev/stdin "$sizes" >/dev/null 2>&1 || fail "$sizes does not set the dict tia_sizes"
command -v xschem >/dev/null 2>&1 || fail "xschem is not on PATH"

# xschem with an empty HOME can exit with no netlist when ~/.xschem is absent
mkdir -p "$HOME/.xschem" || fail "cannot make $HOME/.xschem"
# the kit's xschemrc appends this to the library path: benches find tia.sym
export XSCHEM_USER_LIBRARY_PATH=$here

mkdir -p "$outdir" || fail "cannot make $outdir"
outdir_abs=$(cd "$outdir" && pwd)
sch_abs=$(cd "$(dirname "$sch")" && pwd)/$(basename "$sch")
sizes_abs=$(cd "$(dirname "$sizes")" && pwd)/$(basename "$sizes")
work=$(mktemp -d "$outdir_abs/.netlist.XXXXXX") || fail "cannot make a temporary folder in $outdir"
trap 'rm -rf "$work"' EXIT
trap 'exit 130' INT TERM
log=$work/xschem.log
new=$work/$outname

# xschem runs inside its temporary folder, so nothing it leaves reaches the tree
(cd "$work" && xschem --rcfile "$xschemrc" -n -s -q -x -o "$work" -N "$outname" \
    --tcl "${top_is_subckt}set undo_type memory; source {$sizes_abs}" \
    "$sch_abs") >"$log" 2>&1 </dev/null

show_log() { sed 's/^/  xschem: /' "$log" >&2; }
[ -f "$new" ] || { show_log; fail "xschem wrote no netlist for $sch"; }
if grep -q "IS MISSING" "$new" "$log"; then
    grep -h "IS MISSING" "$new" "$log" | sed 's/^/  /' >&2
    fail "$sch: a symbol or schematic IS MISSING (library path or kit)"
fi
# an element line: not blank, not a comment, not a continuation, not a directive
grep -q '^[^*+.[:space:]]' "$new" || { show_log; fail "$sch gave an empty netlist"; }
# a tcleval() attribute that failed (a size missing from the sizes file) reads '?'
if grep -n -E '(^|=)\?([[:space:]]|$)' "$new" >/dev/null; then
    grep -n -E '(^|=)\?([[:space:]]|$)' "$new" | sed 's/^/  /' >&2
    fail "$sch: an attribute did not evaluate ('?'); check $sizes"
fi

cell=$(basename "$sch" .sch)
sym=$(dirname "$sch")/$cell.sym
if [ "$mode" = subckt ]; then
    # the ports in the symbol's pin order, when the cell has a symbol
    ports=""
    [ -f "$sym" ] && ports=$(sed -n 's/^B 5 .*{name=\([^ }]*\).*/\1/p' "$sym" | tr '\n' ' ' | sed 's/ $//')
    line=".subckt $cell${ports:+ $ports}"
    grep -q -x -F "$line" "$new" || {
        grep -i '^\*\{0,2\}\.subckt' "$new" | sed 's/^/  found: /' >&2
        fail "$sch: the netlist has no '$line' line"
    }
else
    # a bench calls the cells; their bodies come from build/netlist by .include
    if grep -i -q '^\.subckt' "$new"; then
        grep -i '^\.subckt' "$new" | sed 's/^/  /' >&2
        fail "$sch: a bench netlist must not define subcircuits"
    fi
fi

mv -f "$new" "$outdir/$outname" || fail "cannot move the netlist to $outdir/$outname"
echo "netlist.sh: $sch -> $outdir/$outname ($mode)"
