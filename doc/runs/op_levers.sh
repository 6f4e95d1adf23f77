#!/bin/sh
# Newton iterations of the extracted TIA's operating point at every corner, for each lever of the benches' cost.
#   usage: sh doc/runs/op_levers.sh RUN_DIR    (a run folder of `signoff sim`, with run.sp and cells.spice)
# Each corner runs in its own folder and thread; the table's legend is printed with it.
set -u

. "$(dirname "$0")/run_folder.sh"
run_folder op_levers "$@"
grep -q '^\.lib .*cornerMOSlv.lib mos_' "$run/run.sp" || { echo "op_levers: $run/run.sp names no cornerMOSlv.lib section" >&2; exit 1; }

work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT

netlist_part > "$work/netlist.sp"

# corner, process, VDD, temperature, resistor and capacitor corner
corners='tt tt 1.2 27 typ typ
ss_1v08_m40 ss 1.08 -40 wcs wcs
ss_1v08_125 ss 1.08 125 wcs wcs
ff_1v32_m40 ff 1.32 -40 bcs bcs
ff_1v32_125 ff 1.32 125 bcs bcs
sf_1v20_27 sf 1.2 27 typ typ
fs_1v20_27 fs 1.2 27 typ typ'

# iterations of one op from nothing, then V_OUT: FOLDER NETLIST_LINE
from_nothing() {
    {
        cat "$work/$1/netlist.sp"
        [ -n "$2" ] && echo "$2"
        printf '%s\n' .control 'set num_threads=1' 'save v(out)' 'alter Vvc dc = 0.75' op 'rusage totiter' \
            'print v(out)' .endc .end
    } > "$work/$1/nothing.sp"
    (cd "$work/$1" && OMP_NUM_THREADS=1 ngspice -b nothing.sp 2>&1) |
        awk '/^Total iterations = / { n = $4 } /^v\(out\) = / { v = $3 } END { print (n == "" ? "error" : n), (v == "" ? "error" : v) }'
}

# mean iterations of the ac operating points after a reset: FOLDER NODESET
after_reset() {
    {
        cat "$work/$1/netlist.sp"
        echo ".param g_vcore=0 g_in=0 g_out=0 g_nref=0"
        echo ".nodeset $2"
        printf '%s\n' .control 'set num_threads=1' 'save v(vcore) v(in) v(out) v(x1.nref)' \
            'alter Vvc dc = 0.75' op \
            'let a = v(vcore)' 'let b = v(in)' 'let c = v(out)' 'let d = v(x1.nref)' \
            'alterparam g_vcore = $&a' 'alterparam g_in = $&b' 'alterparam g_out = $&c' 'alterparam g_nref = $&d' \
            reset 'save v(out)' 'rusage totiter' \
            'foreach vc 0.1 0.5 0.7 0.75 0.8 0.9 1.0' '  alter Vvc dc = $vc' '  ac lin 1 1meg 1meg' end \
            'rusage totiter' .endc .end
    } > "$work/$1/reset.sp"
    (cd "$work/$1" && OMP_NUM_THREADS=1 ngspice -b reset.sp 2>&1) | sed -n 's/^Total iterations = //p' |
        awk 'NR == 1 { first = $1 } { last = $1 } END { if (NR == 2) printf "%.0f", (last - first) / 7; else printf "error" }'
}

corner_line() {
    name=$1 process=$2 vdd=$3 temp=$4 res=$5 cap=$6
    dir=$work/$name
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    sed -e "s/\(cornerMOS[lh]v.lib\) mos_[a-z]*/\1 mos_$process/" \
        -e "s/\(cornerRES.lib\) res_[a-z]*/\1 res_$res/" -e "s/\(cornerCAP.lib\) cap_[a-z]*/\1 cap_$cap/" \
        -e "s/^\.temp .*/.temp $temp/" -e "s/^\.param vdd=.*/.param vdd=$vdd/" "$work/netlist.sp" > "$dir/netlist.sp"
    set -- $(from_nothing "$name" '')
    defaults=$1 vout_defaults=$2
    set -- $(from_nothing "$name" '.option noopiter')
    noopiter=$1
    set -- $(from_nothing "$name" '.option gminfactor=30')
    gminfactor=$1
    set -- $(from_nothing "$name" '.param g_vcore=0 g_in=0 g_out=0
.nodeset v(vcore)={g_vcore} v(in)={g_in} v(out)={g_out}')
    zero=$1 vout_zero=$2
    echo "$name $defaults $noopiter $gminfactor $zero $vout_defaults $vout_zero" \
        "$(after_reset "$name" 'v(vcore)={g_vcore}')" \
        "$(after_reset "$name" 'v(vcore)={g_vcore} v(out)={g_out}')" \
        "$(after_reset "$name" 'v(vcore)={g_vcore} v(in)={g_in} v(out)={g_out}')" \
        "$(after_reset "$name" 'v(vcore)={g_vcore} v(x1.nref)={g_nref}')" > "$dir/line"
}

# the loop runs in this shell, so that wait sees every corner
while read -r line; do
    corner_line $line &
done <<CORNERS
$corners
CORNERS
wait

cat <<'LEGEND'
# defaults: iterations of one operating point from nothing, direct Newton then gmin stepping
# noopiter: the same without the direct attempt; gminfactor_30: gmin stepped by up to 30 a step, not 10
# nodeset_0: the same with the benches' .nodeset at 0 V
# vout_*: V_OUT of the first and the last of these; the rest: mean iterations of seven ac operating
# points at V_C 0.1 to 1.0 V after a reset with .nodeset values from a first operating point
# (150 or more: the nodeset missed and gmin stepping took over)
LEGEND
printf '%-12s %9s %9s %13s %9s %14s %14s %7s %10s %13s %11s\n' corner defaults noopiter gminfactor_30 nodeset_0 vout_defaults vout_nodeset_0 \
    vcore vcore_out vcore_in_out vcore_nref
echo "$corners" | while read -r name rest; do
    [ -s "$work/$name/line" ] || { echo "op_levers: $name gave no line" >&2; exit 1; }
    printf '%-12s %9s %9s %13s %9s %14s %14s %7s %10s %13s %11s\n' $(cat "$work/$name/line")
done
