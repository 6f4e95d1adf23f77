#!/bin/sh
# The ac bench over mismatch samples (make mc). signoff sim runs it into a
# folder of its own, which replaces build/mc/CORNER only once every sample
# has its figures. MC_DIR moves build/mc elsewhere.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
TCLSH=${TCLSH:-tclsh}
limits=signoff/tia.limits.toml
n=${MC_N-}
seed=${MC_SEED-}
corner=${MC_CORNER-}
view=${MC_VIEW-}
export OMP_NUM_THREADS=1

die() {
    echo "make mc: $*" >&2
    exit 1
}

"$TCLSH" tools/mc_args.tcl "$limits" "$n" "$seed" "$corner" "$view" || exit 1

# folders
tag=$corner
view_flag=
view_words="the extracted layout"
if [ "$view" = schematic ]; then
    tag=${corner}_schematic
    view_flag=--schematic
    view_words="the schematic"
fi
mc_dir=${MC_DIR:-build/mc}
out=$mc_dir/$tag
new=$mc_dir/$tag.new
rm -rf "$new"
mkdir -p "$new" || die "cannot make $new"

# the runs
signoff sim signoff/tia.toml ac --corner "$corner" --samples "$n" --seed "$seed" \
    $view_flag ${MC_JOBS:+-j "$MC_JOBS"} --out "$new/sim" > "$new/sim.log" 2>&1
rc=$?

# signoff sim also exits 1 when a sample or the nominal run misses a row,
# which the summary counts. Only a run it reports as failed, where its
# summary line holds no figures, fails here.
case $rc in
    0|1) ;;
    *) tail -20 "$new/sim.log" >&2; die "signoff sim exited $rc (see $new/sim.log)" ;;
esac
for label in "ac $corner:" "ac $corner mismatch:"; do
    grep -q "^$label " "$new/sim.log" || { tail -20 "$new/sim.log" >&2; die "signoff sim printed no line '$label' (see $new/sim.log)"; }
    if grep "^$label " "$new/sim.log" | grep -v -q "^$label [a-z0-9_]*="; then
        grep "^$label " "$new/sim.log" >&2
        die "signoff sim reports a failed run (see $new/sim.log)"
    fi
done

# one row a sample, and the summary
"$TCLSH" tools/mc_samples.tcl "$new/sim" "$corner" "$n" "$new/samples.csv" || exit 1
{
    echo "ac bench at $corner on $view_words, seed $seed, $n mismatch samples"
    "$TCLSH" tools/mc_summary.tcl "$limits" "$new/samples.csv"
} > "$new/summary.txt" || die "no summary (see $new/samples.csv)"

rm -rf "$out"
mv "$new" "$out" || die "cannot move $new to $out"
cat "$out/summary.txt"
