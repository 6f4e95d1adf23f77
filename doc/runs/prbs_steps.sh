#!/bin/sh
# The prbs bench's noiseless high-gain run at steps of at most 100 ps (the bench's) and 10 ps, with the eye of each.
#   usage: sh doc/runs/prbs_steps.sh RUN_DIR    (a run folder of the prbs bench, with run.sp, cells.spice and run.log)
set -u

. "$(dirname "$0")/run_folder.sh"
run_folder prbs_steps "$@"
die() { echo "prbs_steps: $*" >&2; exit 1; }
root=$(cd "$(dirname "$0")/../.." && pwd)

[ -f "$run/run.log" ] || die "$run has no run.log"
vc_high_v=$(sed -n 's/^vc_high_v = \([-0-9.e+]*\)$/\1/p' "$run/run.log")
[ -n "$vc_high_v" ] || die "$run/run.log gives no vc_high_v"

work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT
cp "$spiceinit" "$work/.spiceinit"
{
    netlist_part
    cat <<EOF
.control
set num_threads=1
alter Vvc dc = $vc_high_v
save v(out)
foreach step_s 100p 10p
  tran \$step_s 208n 0 \$step_s
  set wr_singlescale
  wrdata clean_{\$step_s}.txt v(out)
  let points = length(time)
  echo "step \$step_s: \$&points time points"
  destroy all
end
EOF
    echo .endc
    echo .end
} > "$work/deck.sp"
run_deck '^step '
cat > "$work/eye.tcl" <<'EOF'
lassign $argv root work
source [file join $root woosize lib measure.tcl]
foreach step {100p 10p} {
    lassign [::measure::read_record [file join $work clean_$step.txt]] times values
    set eye [::eye::opening $times $values [::prbs::bits] $::prbs::bit_s 0.0 4 254]
    set mid_v [expr {0.5 * ([dict get $eye level_one] + [dict get $eye level_zero])}]
    set spread_s [::eye::spread [::eye::crossings $times $values $mid_v [expr {4 * $::prbs::bit_s}] [expr {258 * $::prbs::bit_s}]] $::prbs::bit_s 0.0]
    puts [format "steps of at most %s: eye %.3f %%, crossing spread %.2f ps" $step [expr {100.0 * [dict get $eye opening]}] [expr {1e12 * $spread_s}]]
}
EOF
tclsh "$work/eye.tcl" "$root" "$work" || die "the eye of the records failed"
