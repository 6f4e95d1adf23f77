#!/bin/sh
# The prbs bench's noise sources on a static bias point: the transient's output noise against .noise.
#   usage: sh doc/runs/noise_sources.sh RUN_DIR    (a run folder of the prbs bench, with run.sp, cells.spice and run.log)
# At each setting the source is sized by the bench's own xschem/tb/noise_sizing.ctl, the pattern is left out, and
# 1 us of output is compared with the .noise output noise from 10 MHz to 2 GHz.
set -u

. "$(dirname "$0")/run_folder.sh"
run_folder noise_sources "$@"
die() { echo "noise_sources: $*" >&2; exit 1; }
root=$(cd "$(dirname "$0")/../.." && pwd)

[ -f "$run/run.log" ] || die "$run has no run.log"
vc_high_v=$(sed -n 's/^vc_high_v = \([-0-9.e+]*\)$/\1/p' "$run/run.log")
vc_low_v=$(sed -n 's/^vc_low_v = \([-0-9.e+]*\)$/\1/p' "$run/run.log")
[ -n "$vc_high_v" ] && [ -n "$vc_low_v" ] || die "$run/run.log gives no vc_high_v and vc_low_v"
grep -q '^Ipat ' "$run/run.sp" || die "$run/run.sp holds no Ipat source"

work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT
cp "$spiceinit" "$work/.spiceinit"
{
    # the netlist without the pattern's source and its continuation lines
    netlist_part | awk '/^Ipat / { skip = 1; next } skip && /^\+/ { next } { skip = 0; print }'
    cat <<EOF
.control
set num_threads=1
op
foreach vc_v $vc_high_v $vc_low_v
  alter Vvc dc = \$vc_v
.include $root/xschem/tb/noise_sizing.ctl
  alterparam noise_ts_s = \$noise_ts_s
  alterparam noise_sigma_a = \$sizing_sigma_a
  reset
  alter Vvc dc = \$vc_v
  save v(out)
  tran \$noise_ts_s 1.02u 0 \$noise_ts_s
  let t_s = time
  let v = v(out)
* the output from 20 ns on, each sample weighted by its step
  let kept = t_s ge 20e-9
  let n = length(t_s)
  let width_s = t_s[1, n - 1] - t_s[0, n - 2]
  let middle_v = (v[1, n - 1] + v[0, n - 2]) / 2
  let weight = width_s * kept[1, n - 1]
  let mean_v = mean(weight * middle_v) / mean(weight)
  let tran_uv = 1e6 * sqrt(mean(weight * (middle_v - mean_v)^2) / mean(weight))
  echo "V_C \$vc_v V: sigma \$sizing_sigma_a A, .noise \$sizing_out_uv uV, transient \$&tran_uv uV rms"
  destroy all
  alterparam noise_ts_s = 1
  alterparam noise_sigma_a = 0
  reset
end
EOF
    echo .endc
    echo .end
} > "$work/deck.sp"
run_deck '^V_C '
