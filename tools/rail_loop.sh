#!/bin/sh
# Loop gain and phase margin of the core rail on the schematic, at every
# locked corner and at ff, 1.08 V, -40 C (make rail-loop).
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/xschem/tb/rail_loop.sp
schematic=${RAIL_LOOP_NETLIST:-$root/build/netlist/tia.spice}
out=$root/build/rail_loop
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
corners="tt ss_1v08_m40 ss_1v08_125 ff_1v32_m40 ff_1v32_125 sf_1v20_27 fs_1v20_27 ff_1v08_m40"

die() {
    echo "rail_loop.sh: $*" >&2
    exit 1
}

corner_line() {
    case $1 in
        tt)          echo "tt 1.20 27 typ typ" ;;
        ss_1v08_m40) echo "ss 1.08 -40 wcs wcs" ;;
        ss_1v08_125) echo "ss 1.08 125 wcs wcs" ;;
        ff_1v32_m40) echo "ff 1.32 -40 bcs bcs" ;;
        ff_1v32_125) echo "ff 1.32 125 bcs bcs" ;;
        sf_1v20_27)  echo "sf 1.20 27 typ typ" ;;
        fs_1v20_27)  echo "fs 1.20 27 typ typ" ;;
        ff_1v08_m40) echo "ff 1.08 -40 bcs bcs" ;;
        *) die "unknown corner '$1'" ;;
    esac
}

# the TIA and its rail, the sense gate as a port of both
probe_netlist() {
    awk '
        /^\.subckt tia IN OUT VC VCORE VDD VSS$/ { print ".subckt tia_probe IN OUT VC VCORE VDD VSS NREF VM VM_SENSE"; tia++; next }
        /^xrail VDD VCORE VSS NREF NB core_rail$/ { print "xrail VDD VCORE VSS NREF NB VM VM_SENSE core_rail_probe"; inst++; next }
        /^\.subckt core_rail VDD VCORE VSS NREF NB$/ { print ".subckt core_rail_probe VDD VCORE VSS NREF NB vm vm_sense"; rail++; next }
        /^XM_sense a vm VSS VSS / { sub(/^XM_sense a vm /, "XM_sense a vm_sense "); sense++ }
        { print }
        END { if (tia != 1 || inst != 1 || rail != 1 || sense != 1) exit 1 }
    ' "$1" > "$2.new" || {
        rm -f "$2.new"
        die "$1: cannot find the tia, core_rail and sense device lines to open the loop"
    }
    mv "$2.new" "$2"
}

run_one() {
    corner=$1
    dir=$out/$corner
    rm -rf "$dir"
    mkdir -p "$dir"
    set -- $(corner_line "$corner")
    models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
    cat > "$dir/corner.sp" <<EOT
* corner $corner
.lib $models/cornerMOSlv.lib mos_$1
.lib $models/cornerRES.lib res_$4
.lib $models/cornerCAP.lib cap_$5
.temp $3
.param vdd=$2
EOT
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$dir/"
    cp "$out/tia_probe.spice" "$deck" "$root/xschem/tb/rail_loop.ctl" "$dir/"
    (cd "$dir" && ngspice -b rail_loop.sp > run.log 2>&1) || die "$corner: ngspice failed, see $dir/run.log"
    grep -q '^Error' "$dir/run.log" && die "$corner: ngspice reported an error, see $dir/run.log"
    grep -E '^[a-z_]+ = ' "$dir/run.log" > "$dir/figures.txt" || true
}

if [ "${1:-}" = --one ]; then
    run_one "$2"
    exit 0
fi

[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
[ -f "$schematic" ] || die "$schematic: missing, run make netlist first"
mkdir -p "$out"
probe_netlist "$schematic" "$out/tia_probe.spice"

echo $corners | tr ' ' '\n' | xargs -P 3 -I{} sh "$0" --one {} || die "a run failed"

printf '%-12s %9s %9s %10s %10s %9s\n' corner vcore_v drop_mv dc_gain_db unity_mhz pm_deg
for corner in $corners; do
    f=$out/$corner/figures.txt
    get() { sed -n "s/^$1 = //p" "$f"; }
    unity=$(get unity_mhz) margin=$(get phase_margin_deg)
    if [ -n "$(get saturated)" ]; then
        unity=saturated margin=-
    fi
    [ -n "$(get vcore_v)" ] && [ -n "$(get loop_gain_db)" ] && [ -n "$unity" ] && [ -n "$margin" ] ||
        die "$corner: figures missing in $f"
    printf '%-12s %9s %9s %10s %10s %9s\n' "$corner" "$(get vcore_v)" "$(get pass_drop_mv)" \
        "$(get loop_gain_db)" "$unity" "$margin"
done
