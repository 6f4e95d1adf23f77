#!/bin/sh
# The spec benches at the four crossings outside the locked corners.
#   usage: sh doc/runs/crossings.sh [--schematic]   (from the root, after make)
set -eu

schematic=
case "${1-}" in
    "") ;;
    --schematic) schematic=--schematic ;;
    *) echo "crossings: unknown argument '$1' (only --schematic)" >&2; exit 2 ;;
esac
[ $# -le 1 ] || { echo "crossings: one argument at most" >&2; exit 2; }

config=signoff/tia.toml
crossings="ss_1v08_m40_bcs ff_1v08_125_wcs ss_1v32_m40 ff_1v08_m40"
benches="ac noise railop loadstep"
ac_figures="tz_high_dbohm tz_low_dbohm bw_min_ghz bw_ratio peaking_max_db vc_high_v vc_low_v"
noise_figures="in_500meg_max_parthz"
railop_figures="drop_mv vcore_v iref_ua"
loadstep_figures="ring_pct"
export OMP_NUM_THREADS=1

# inputs
[ -f "$config" ] || { echo "crossings: no $config; run from the project's root" >&2; exit 2; }
for file in build/benches/ac.spice build/benches/noise.spice; do
    [ -s "$file" ] || { echo "crossings: no $file; run make first" >&2; exit 2; }
done
if [ -n "$schematic" ]; then
    [ -s build/netlist/tia.spice ] || { echo "crossings: no build/netlist/tia.spice; run make first" >&2; exit 2; }
else
    [ -s build/gds/tia.gds ] || { echo "crossings: no build/gds/tia.gds; run make first" >&2; exit 2; }
fi
includes=$(grep -c '^include = ' "$config" || true)
[ "$includes" = 1 ] || { echo "crossings: $config has $includes include lines, not one" >&2; exit 2; }
include_line=$(grep '^include = ' "$config")
limits=$(printf '%s\n' "$include_line" | sed -n 's/^include = \["\([^"]*\)", "\([^"]*\)"\]$/\1/p')
rail_limits=$(printf '%s\n' "$include_line" | sed -n 's/^include = \["\([^"]*\)", "\([^"]*\)"\]$/\2/p')
[ -f "$limits" ] && [ -f "$rail_limits" ] \
    || { echo "crossings: $config's include line is not [\"TIA LIMITS\", \"RAIL LIMITS\"] of two files" >&2; exit 2; }
! sed '/^\[/,$d' "$config" | grep -q '^name *=' || { echo "crossings: $config sets a name of its own" >&2; exit 2; }

# scratch configuration
mkdir -p build/crossings
dir=$(mktemp -d "build/crossings/$(date +%Y%m%d-%H%M%S).XXXX")
cp "$limits" "$dir/tia.limits.toml"
cp "$rail_limits" "$dir/rail.limits.toml"
cat >> "$dir/tia.limits.toml" <<'EOF'

# ---- crossings outside the locked corners ----------------------------------

[[corner]]
name = "ss_1v08_m40_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_1v08_125_wcs"
process = "ff"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ss_1v32_m40"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_1v08_m40"
process = "ff"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
EOF
# The name keeps signoff's folders apart from build/signoff/tia*, which the
# project's own runs use at the same time.
sed "s#^include = .*#include = [\"$dir/tia.limits.toml\", \"$dir/rail.limits.toml\"]\\
name = \"crossings\"#" "$config" > "$dir/crossings.toml"
signoff validate "$dir/crossings.toml" > "$dir/validate.log" 2>&1 \
    || { cat "$dir/validate.log" >&2; echo "crossings: $dir/crossings.toml is not valid" >&2; exit 2; }

# one run a crossing, every bench in it, the crossings side by side, each in
# its own output folder
for corner in $crossings; do
    signoff sim "$dir/crossings.toml" $benches --corner "$corner" --samples 0 -j 2 $schematic \
        --out "$dir/runs/$corner" > "$dir/$corner.log" 2>&1 &
    echo $! > "$dir/$corner.pid"
done
status=0
for corner in $crossings; do
    if wait "$(cat "$dir/$corner.pid")"; then
        rc=0
    else
        rc=$?
    fi
    # a missed row exits 1 too, and is a figure here, not a failure
    if [ "$rc" -ne 0 ] && ! { [ "$rc" -eq 1 ] && grep -q "^row [a-z_0-9]*, missed[ :]" "$dir/$corner.log"; }; then
        echo "crossings: signoff sim at $corner exited $rc; see $dir/$corner.log" >&2
        sed -n '1,5p' "$dir/$corner.log" >&2
        status=1
    fi
done

# figures, as signoff prints them
for corner in $crossings; do
    echo "# $corner${schematic:+, schematic}"
    for bench in $benches; do
        log="$dir/$corner.log"
        line=$(grep "^$bench $corner: " "$log" || true)
        eval "names=\$${bench}_figures"
        for name in $names; do
            value=$(printf '%s\n' "$line" | sed -n "s/.*[: ]$name=\\([-+0-9.eE]*\\)\\(,.*\\)\\{0,1\\}\$/\\1/p")
            if [ -z "$value" ]; then
                echo "crossings: $bench at $corner printed no $name; see $log" >&2
                status=1
                continue
            fi
            echo "$name = $value"
        done
    done
done
echo "# runs in $dir"
exit $status
