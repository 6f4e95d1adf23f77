#!/bin/sh
# Runs the core rail's benches, each in its own folder under build/rail/, and
# prints `BENCH.VARIANT.CORNER.name = value` lines. Usage: sh doc/runs/rail/run.sh [op|loop|step|ac|noise ...]
set -eu

root=$(cd "$(dirname "$0")/../../.." && pwd)
here=$root/doc/runs/rail
out=$root/build/rail
signoff=$root/build/signoff/tia/spec
schematic=$root/build/netlist/tia.spice
measure=$root/woosize/lib/measure.tcl
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

locked="tt ss_1v08_m40 ss_1v08_125 ff_1v32_m40 ff_1v32_125 sf_1v20_27 fs_1v20_27"
loop_corners="ff_1v08_m40 ff_1v32_m40 ff_1v32_125"

die() {
    echo "run.sh: $*" >&2
    exit 1
}

# corner name to process, supply, temperature and passive corners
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

# pass device fingers of each variant: a is the hand-sized TIA, b the one with
# 1.5 times as many inverter fingers
pass_fingers() {
    case $1 in
        a|a_ext) echo 40 ;;
        b|b_vdd) echo 60 ;;
        *) die "unknown variant '$1'" ;;
    esac
}

write_corner() {
    set -- $(corner_line "$1") "$2" "$3"
    models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
    cat > "$7" <<EOF
* corner $1, $2 V, $3 C, res $4, cap $5
.lib $models/cornerMOSlv.lib mos_$1
.lib $models/cornerRES.lib res_$4
.lib $models/cornerCAP.lib cap_$5
.temp $3
.param vdd=$2
.param pass_fingers=$6
EOF
}

# the TIA with every inverter 1.5 times as many fingers, same finger widths
scale_tia() {
    awk '
        /^XM_(inv|load)[0-9]_[np] / {
            for (i = 1; i <= NF; i++) {
                if ($i ~ /^w=/) { sub(/^w=/, "", $i); sub(/u$/, "", $i); $i = "w=" ($i * 1.5) "u" }
                if ($i ~ /^ng=/) { sub(/^ng=/, "", $i); $i = "ng=" ($i * 1.5) }
            }
            count++
        }
        { print }
        END { if (count != 10) exit 1 }
    ' "$1" > "$2" || die "$1: expected ten inverter devices to scale"
}

# the rail with its sense gate brought out, to break the loop in the bench
open_rail() {
    sed -e 's/^\.subckt core_rail VDD VCORE VSS /.subckt core_rail_open VDD VCORE VSS vm vm_sense /' \
        -e 's/^XMsense a vm VSS VSS /XMsense a vm_sense VSS VSS /' "$1" > "$2"
    [ "$(grep -c '^\.subckt core_rail_open \|^XMsense a vm_sense ' "$2")" = 2 ] ||
        die "$1: cannot find the sense device to open the loop"
}

# one run: BENCH VARIANT CORNER; its figures go to figures.txt in its folder
run_one() {
    bench=$1 variant=$2 corner=$3
    dir=$out/$bench/$variant/$corner
    mkdir -p "$dir"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$dir/"
    cp "$here/core_rail.sp" "$dir/"
    case $variant in
        a) cp "$schematic" "$dir/cells.spice" ;;
        a_ext)
            from=$bench
            [ "$bench" = op ] && from=ac
            cp "$out/source/$from/$corner/cells.spice" "$dir/cells.spice"
            ;;
        b|b_vdd) cp "$out/source/tia_x1p5.spice" "$dir/cells.spice" ;;
    esac
    fingers=$(pass_fingers "$variant")

    case $bench in
        op|loop|step)
            write_corner "$corner" "$fingers" "$dir/corner.sp"
            [ "$bench" = loop ] && open_rail "$here/core_rail.sp" "$dir/core_rail_open.sp"
            cp "$here/rail_$bench.sp" "$dir/run.sp"
            ;;
        ac|noise)
            if [ "$variant" = b_vdd ]; then
                cp "$out/source/$bench/$corner/run.sp" "$dir/run.sp"
            else
                sed -e "s/^x1 in out vc vdd 0 tia\$/.include core_rail.sp\nxrail vdd vcore 0 core_rail pass_fingers=$fingers\nx1 in out vc vcore 0 tia/" \
                    "$out/source/$bench/$corner/run.sp" > "$dir/run.sp"
            fi
            ;;
    esac

    (cd "$dir" && ngspice -b run.sp > run.log 2>&1) || die "$dir: ngspice failed, see run.log"
    if grep -q '^Error' "$dir/run.log"; then
        die "$dir: ngspice reported an error, see run.log"
    fi

    case $bench in
        ac|noise)
            (cd "$root" && tclsh "$measure" "$bench" "$dir") > "$dir/figures.txt" ||
                die "$dir: measure.tcl $bench failed"
            # the deck prints the V_C it found at both ends
            if [ "$bench" = ac ]; then
                grep -E '^vc_(high|low)_v = ' "$dir/run.log" >> "$dir/figures.txt" ||
                    die "$dir: no V_C in run.log"
            fi
            ;;
        *) grep -E '^[a-z_0-9]+ = ' "$dir/run.log" > "$dir/figures.txt" || true ;;
    esac
    if [ ! -s "$dir/figures.txt" ] || grep -vqE '^[a-z_0-9]+ = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "$dir/figures.txt"; then
        die "$dir: missing or non-numeric figures, see run.log"
    fi
}

if [ "${1:-}" = --one ]; then
    shift
    run_one "$@"
    exit 0
fi

benches=${*:-op loop step ac noise}
for bench in $benches; do
    case $bench in
        op|loop|step|ac|noise) ;;
        *) die "unknown bench '$bench' (op, loop, step, ac, noise)" ;;
    esac
done

# check every input before anything is written
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
[ -f "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" ] || die "no .spiceinit in the kit $PDK"
[ -f "$schematic" ] || die "$schematic: missing, run make first"
grep -q '^\.subckt tia IN OUT VC VDD VSS' "$schematic" || die "$schematic: no tia subcircuit"
for bench in ac noise; do
    for corner in $locked; do
        for file in run.sp cells.spice; do
            [ -f "$signoff/$bench/$corner/$file" ] || die "$signoff/$bench/$corner/$file: missing, run signoff first"
        done
        [ "$(grep -c '^x1 in out vc vdd 0 tia$' "$signoff/$bench/$corner/run.sp")" = 1 ] ||
            die "$signoff/$bench/$corner/run.sp: no single TIA instance on vdd"
        grep -q '^\.subckt tia IN OUT VC VDD VSS' "$signoff/$bench/$corner/cells.spice" ||
            die "$signoff/$bench/$corner/cells.spice: no tia subcircuit"
    done
done

# copies of the inputs, taken once because signoff may rerun meanwhile
for bench in $benches; do
    rm -rf "$out/$bench"
done
mkdir -p "$out/source"
scale_tia "$schematic" "$out/source/tia_x1p5.spice"
for bench in ac noise; do
    for corner in $locked; do
        mkdir -p "$out/source/$bench/$corner"
        cp "$signoff/$bench/$corner/run.sp" "$signoff/$bench/$corner/cells.spice" "$out/source/$bench/$corner/"
    done
done

jobs=$out/jobs.txt
: > "$jobs"
for bench in $benches; do
    case $bench in
        op) for v in a a_ext b; do for c in $locked; do echo "op $v $c"; done; done ;;
        loop) for c in $loop_corners; do echo "loop a $c"; echo "loop b $c"; done ;;
        step) for c in $loop_corners; do echo "step a $c"; done ;;
        ac|noise) for v in a_ext b b_vdd; do for c in $locked; do echo "$bench $v $c"; done; done ;;
    esac >> "$jobs"
done

# three ngspice runs at a time
xargs -P 3 -L 1 sh "$0" --one < "$jobs" || die "a run failed"

while read -r bench variant corner; do
    sed "s/^/$bench.$variant.$corner./" "$out/$bench/$variant/$corner/figures.txt"
done < "$jobs"
