#!/bin/sh
# The extracted TIA's |Z_T| from a .dc sweep of V_C, against .ac at 1 kHz and 1 MHz, in dBOhm at tt.
#   usage: sh doc/runs/dc_bracket.sh RUN_DIR    (a run folder of `signoff sim` at tt, with run.sp and cells.spice)
# A .dc line is (v(out) at +d - v(out) at -d) / 2d, its sweep from 0.6 V or continued from 0.1 V.
set -u

. "$(dirname "$0")/run_folder.sh"
run_folder dc_bracket "$@"
die() { echo "dc_bracket: $*" >&2; exit 1; }

work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT
cp "$spiceinit" "$work/.spiceinit"
{
    netlist_part
    cat <<'EOF'
.control
set num_threads=1
save v(out)
foreach d 0.2u 2u
  dc Vvc 0.6 0.7875 0.0625 Iin -$d $d $d
  let z = 20 * log10(abs((v(out)[8,11] - v(out)[0,3]) / (2 * $d)))
  let z0 = z[0]
  let z1 = z[1]
  let z2 = z[2]
  let z3 = z[3]
  echo "dc_$d $&z0 $&z1 $&z2 $&z3"
end
dc Vvc 0.1 1.1 0.015625 Iin -2u 2u 4u
let z = 20 * log10(abs((v(out)[65,129] - v(out)[0,64]) / 4u))
let z0 = z[32]
let z1 = z[36]
let z2 = z[40]
let z3 = z[44]
echo "dc_long $&z0 $&z1 $&z2 $&z3"
foreach vc 0.6 0.6625 0.725 0.7875
  alter Vvc dc = $vc
  ac lin 1 1k 1k
  let zac_1k = 20 * log10(mag(v(out)))
  set zac_1k_db = "$&zac_1k"
  ac lin 1 1meg 1meg
  let zac_1meg = 20 * log10(mag(v(out)))
  echo "ac_at $vc $zac_1k_db $&zac_1meg"
end
.endc
.end
EOF
} > "$work/dc.sp"
(cd "$work" && OMP_NUM_THREADS=1 ngspice -b dc.sp > dc.log 2>&1) || { tail -20 "$work/dc.log" >&2; die "ngspice failed"; }

printf '%-24s %10s %10s %10s %10s\n' "V_C, V" 0.6 0.6625 0.725 0.7875
ac_1k=$(awk '$1 == "ac_at" { printf " %s", $3 }' "$work/dc.log")
ac_1meg=$(awk '$1 == "ac_at" { printf " %s", $4 }' "$work/dc.log")
printf 'ac_1k%s\nac_1meg%s\n' "$ac_1k" "$ac_1meg" >> "$work/dc.log"
for name in dc_0.2u dc_2u dc_long ac_1k ac_1meg; do
    line=$(grep "^$name " "$work/dc.log") || die "ngspice printed no $name line"
    set -- $line
    [ $# -eq 5 ] || die "'$line' has not four figures"
    printf '%-24s %10.5f %10.5f %10.5f %10.5f\n' "$@"
done
