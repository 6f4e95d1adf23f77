#!/bin/sh
# The schematic ac bench with M_GF and M_LF in isolated p-wells, and the trials.
#   usage: sh doc/runs/isolbox/run.sh [DECKS]   (from the root, after make and signoff)
# DECKS holds CORNER/run.sp as signoff wrote them (default build/signoff/tia/spec/ac).
set -eu

decks=${1:-build/signoff/tia/spec/ac}
corners="tt ss_1v08_m40 ff_1v32_m40"
variants="schematic bulk bulk_box bulk_ring"
netlist=build/netlist/tia.spice
measure=woosize/lib/measure.tcl
root=$(pwd)
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit

# inputs
[ -f "$measure" ] || { echo "isolbox: no $measure; run from the project's root" >&2; exit 2; }
[ -f "$spiceinit" ] || { echo "isolbox: no $spiceinit" >&2; exit 2; }
[ -s "$netlist" ] || { echo "isolbox: no $netlist; run make netlist" >&2; exit 2; }
for corner in $corners; do
    deck=$decks/$corner/run.sp
    [ -s "$deck" ] || { echo "isolbox: no $deck; run signoff first" >&2; exit 2; }
    count=$(grep -c '^\.include cells\.spice$' "$deck" || true)
    [ "$count" = 1 ] || { echo "isolbox: $deck has $count lines '.include cells.spice', not one" >&2; exit 2; }
done
for device in 'XM_GF OUT VC IN VSS ' 'XM_LF N2 VC N1 VSS '; do
    count=$(grep -c "^$device" "$netlist" || true)
    [ "$count" = 1 ] || { echo "isolbox: $netlist has $count lines '$device...', not one" >&2; exit 2; }
done

# the bench decks and the netlist, copied out before anything runs
mkdir -p build/isolbox
out=$(mktemp -d "build/isolbox/$(date +%Y%m%d-%H%M%S).XXXX")
mkdir -p "$out/decks" "$out/netlists"
for corner in $corners; do
    cp "$decks/$corner/run.sp" "$out/decks/$corner.sp"
done
cp "$netlist" "$out/netlists/schematic.spice"

# Bulks to OUT and N2. The boxes are estimates, not drawn: the device's active
# from build/gds/tia.gds (13.5 x 5.0 um for M_GF, 10.86 x 5.0 um for M_LF), a
# ptap row beside it, then the nBuLay enclosure of 1.24 um on every side.
sed -e 's/^\(XM_GF OUT VC IN\) VSS /\1 OUT /' -e 's/^\(XM_LF N2 VC N1\) VSS /\1 N2 /' \
    "$netlist" > "$out/netlists/bulk.spice"
sed '/^\.ends/i\
XD_GF_box OUT VDD VSS isolbox w=16u l=8.4u\
XD_LF_box N2 VDD VSS isolbox w=13.4u l=8.4u' "$out/netlists/bulk.spice" > "$out/netlists/bulk_box.spice"
sed '/^\.ends/i\
XD_GF_box OUT OUT VSS isolbox w=16u l=8.4u\
XD_LF_box N2 N2 VSS isolbox w=13.4u l=8.4u' "$out/netlists/bulk.spice" > "$out/netlists/bulk_ring.spice"
for variant in bulk bulk_box bulk_ring; do
    changed=$(grep -c '^XM_GF OUT VC IN OUT \|^XM_LF N2 VC N1 N2 ' "$out/netlists/$variant.spice" || true)
    [ "$changed" = 2 ] || { echo "isolbox: the $variant netlist has $changed changed bulks, not two" >&2; exit 1; }
done

# one run: VARIANT CORNER
run_one() {
    dir=$out/$1/$2
    mkdir -p "$dir"
    sed 's/^\.include cells\.spice$/.include tia.spice/' "$out/decks/$2.sp" > "$dir/run.sp"
    cp "$out/netlists/$1.spice" "$dir/tia.spice"
    cp "$spiceinit" "$dir/.spiceinit"
    cd "$dir" && ngspice -b run.sp > run.log 2>&1
}

# three runs at a time, one variant's corners together
status=0
for variant in $variants; do
    pids=
    for corner in $corners; do
        run_one "$variant" "$corner" &
        pids="$pids $!"
    done
    set -- $corners
    for pid in $pids; do
        corner=$1
        shift
        dir=$out/$variant/$corner
        if ! wait "$pid"; then
            echo "isolbox: ngspice failed, $variant at $corner; see $dir/run.log" >&2
            status=1
        elif grep -qi 'error' "$dir/run.log"; then
            echo "isolbox: ngspice reported an error, $variant at $corner; see $dir/run.log" >&2
            status=1
        elif [ "$(grep -cE '^(vc_high_v|vc_low_v) = ' "$dir/run.log")" != 2 ]; then
            echo "isolbox: no vc_high_v and vc_low_v, $variant at $corner; see $dir/run.log" >&2
            status=1
        elif ! tclsh "$measure" ac "$dir" > "$dir/post.log" 2>&1; then
            cat "$dir/post.log" >&2
            status=1
        fi
    done
done

# trial decks: body effect on V_t, and what a box adds to its node
for deck in vt_body_ss_m40 isolbox_cap_ss_m40; do
    dir=$out/$deck
    mkdir -p "$dir"
    cp "doc/runs/isolbox/$deck.sp" "$dir/run.sp"
    cp "$spiceinit" "$dir/.spiceinit"
    if ! (cd "$dir" && ngspice -b run.sp > run.log 2>&1) || grep -qi 'error' "$dir/run.log"; then
        echo "isolbox: ngspice failed on $deck; see $dir/run.log" >&2
        status=1
    fi
done

# layout trial: Magic's extraction and DRC of one finger in an isolated p-well
mkdir -p "$out/magic"
(cd "$out/magic" && magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$root/doc/runs/isolbox/nmos_in_dnwell.tcl" < /dev/null > magic.log 2>&1) || true
if grep -q '^nmos_in_dnwell:' "$out/magic/magic.log" || [ ! -s "$out/magic/iso_trial.spice" ] || [ ! -s "$out/magic/iso_trial_rc.spice" ] \
        || ! grep -q '^drc_error_kinds = ' "$out/magic/magic.log"; then
    echo "isolbox: the Magic trial failed; see $out/magic/magic.log" >&2
    status=1
fi
[ "$status" = 0 ] || exit 1

# figures
for variant in $variants; do
    for corner in $corners; do
        dir=$out/$variant/$corner
        echo "# $variant $corner"
        grep -E '^(vc_high_v|vc_low_v) = ' "$dir/run.log"
        cat "$dir/post.log"
    done
done
for deck in vt_body_ss_m40 isolbox_cap_ss_m40; do
    echo "# $deck"
    grep -E '^[a-z_0-9]+ = ' "$out/$deck/run.log"
done
echo "# nmos_in_dnwell (Magic)"
grep '^drc' "$out/magic/magic.log"
grep '^M' "$out/magic/iso_trial.spice"
grep -E '^C[0-9]+ (BODY RING|RING BODY) ' "$out/magic/iso_trial_rc.spice" || echo "no BODY-RING capacitor in the extraction"
echo "# runs in $out"
