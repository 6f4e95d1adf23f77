#!/bin/sh
# Plots of a signoff run's ac and prbs vectors for `make plots`, drawn with gnuplot.
#   usage: sh tools/plots_benches.sh SPEC_DIR OUT_DIR RUN BENCH...   (BENCH: ac, prbs)
set -eu
. "$(dirname "$0")/plot_stage.sh"

usage="usage: sh tools/plots_benches.sh SPEC_DIR OUT_DIR RUN BENCH... (BENCH: ac, prbs)"
[ $# -ge 4 ] || { echo "$usage" >&2; exit 2; }
spec_dir=${1%/}
out_dir=${2%/}
run=$3
shift 3
[ -n "$run" ] || { echo "plots: no run named; $usage" >&2; exit 2; }
benches=""
for bench in "$@"; do
    case $bench in
        ac|prbs) benches="$benches $bench" ;;
        *) echo "plots: no plot of a bench $bench; $usage" >&2; exit 2 ;;
    esac
done
limits=$(dirname "$0")/../signoff/tia.limits.toml

# settings and axes
settings="0 1 2 3 4 5 6 7 8 9"
eye_settings="0 9"
f_min_hz=1e6
f_max_hz=2e10
eye_span_ps=1600

[ -d "$spec_dir" ] || { echo "plots: vector folder $spec_dir is missing; run signoff run signoff/tia.toml first" >&2; exit 1; }
[ -s "$limits" ] || { echo "plots: $limits is missing" >&2; exit 1; }

# corner of least bandwidth
bw_rows=$(awk '
    function flush() { if (figure == "ac.bw_min_ghz" && name != "") print name; name = ""; figure = "" }
    /^\[\[/ { flush() }
    /^name *= *"/ { name = $0; sub(/^name *= *"/, "", name); sub(/".*/, "", name) }
    /^figure *= *"/ { figure = $0; sub(/^figure *= *"/, "", figure); sub(/".*/, "", figure) }
    END { flush() }' "$limits" | tr '\n' ' ')
[ -n "${bw_rows% }" ] || { echo "plots: $limits has no row of the figure ac.bw_min_ghz" >&2; exit 1; }
values=$spec_dir/values.csv
[ -s "$values" ] || { echo "plots: $values is missing or empty" >&2; exit 1; }
# Rows at the corners only: a Monte Carlo sample or an 'at' combination has
# a space in its where field and no folder of that name.
least=$(awk -F, -v rows="$bw_rows" '
    BEGIN { n = split(rows, names, " "); for (i = 1; i <= n; i++) wanted[names[i]] = 1 }
    NR == 1 {
        for (i = 1; i <= NF; i++) col[$i] = i
        if (!("row" in col) || !("where" in col) || !("value" in col)) { print "error: no header row,where,value"; exit }
        next
    }
    !($col["row"] in wanted) || $col["where"] ~ / / { next }
    $col["value"] !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ {
        printf "error: line %d gives %s at %s as \"%s\"", NR, $col["row"], $col["where"], $col["value"]; exit
    }
    !found || $col["value"] + 0 < least_ghz { least_ghz = $col["value"] + 0; corner = $col["where"]; found = 1 }
    END { if (found) print corner }' "$values")
case $least in
    '') echo "plots: $values has no row of the figure ac.bw_min_ghz (${bw_rows% }) at a corner" >&2; exit 1 ;;
    error:*) echo "plots: $values: ${least#error: }" >&2; exit 1 ;;
esac
corners=tt
[ "$least" = tt ] || corners="tt $least"

# A vector file must hold two numbers a line and two or more points in the
# plot's range, because gnuplot only warns about a curve without points.
check_ac() {
    if [ ! -s "$1" ]; then
        echo "plots: vector file $1 is missing or empty" >&2
        return 1
    fi
    problem=$(awk -v f_min_hz=$f_min_hz -v f_max_hz=$f_max_hz '
        BEGIN { number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$" }
        NF == 0 { next }
        NF != 2 || $1 !~ number || $2 !~ number { printf "line %d is not \"frequency |Z_T|\"", NR; bad = 1; exit }
        $1 + 0 <= last_hz { printf "line %d: the frequency does not rise", NR; bad = 1; exit }
        $2 + 0 <= 0 { printf "line %d: |Z_T| is not positive", NR; bad = 1; exit }
        { last_hz = $1 + 0 }
        $1 >= f_min_hz * 0.999999 && $1 <= f_max_hz * 1.000001 { points++ }
        END { if (!bad && points < 2) printf "%d points from 1 MHz to 20 GHz", points }' "$1")
    if [ -n "$problem" ]; then
        echo "plots: vector file $1: $problem" >&2
        return 1
    fi
}

# An eye file holds traces of "t_ps v_out_v" lines, a blank line between two.
check_eye() {
    if [ ! -s "$1" ]; then
        echo "plots: trace file $1 is missing or empty" >&2
        return 1
    fi
    problem=$(awk -v span_ps=$eye_span_ps '
        BEGIN { number = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$" }
        /^#/ { next }
        NF == 0 { if (points >= 2) traces++; points = 0; next }
        NF != 2 || $1 !~ number || $2 !~ number { printf "line %d is not \"t_ps v_out_v\"", NR; bad = 1; exit }
        $1 < -0.001 || $1 > span_ps + 0.001 { printf "line %d: t = %s ps is outside 0 to %d ps", NR, $1, span_ps; bad = 1; exit }
        { points++ }
        END { if (points >= 2) traces++; if (!bad && traces == 0) print "no trace of two or more points" }' "$1")
    if [ -n "$problem" ]; then
        echo "plots: trace file $1: $problem" >&2
        return 1
    fi
}

# vectors needed
bad=0
for bench in $benches; do
    for corner in $corners; do
        dir=$spec_dir/$bench/$corner
        if [ ! -d "$dir" ]; then
            echo "plots: vector folder $dir is missing" >&2
            bad=1
            continue
        fi
        if [ $bench = ac ]; then
            for s in $settings; do check_ac "$dir/ac_s${s}_cl.txt" || bad=1; done
        else
            for s in $eye_settings; do check_eye "$dir/eye_s$s.txt" || bad=1; done
        fi
    done
done
[ $bad -eq 0 ] || { echo "plots: vectors missing or garbled in $spec_dir; nothing written" >&2; exit 1; }

png_terminal 800 500 "font 'Sans,10' linewidth 1.2" ""

# staging folder beside OUT_DIR
stage_folder "$out_dir" plots_benches

# gnuplot strings in double quotes
quote() { printf '%s' "$1" | sed 's/\\/\\\\/g; s/"/\\"/g'; }

cat > "$stage/plots.gp" <<EOF
# written by tools/plots_benches.sh
spec_dir = "$(quote "$spec_dir")"
stage = "$stage"
terminal = "$terminal"
source = "$(quote "tools/plots_benches.sh, $run")"
corners = "$corners"
least = "$least"
f_min_hz = $f_min_hz
f_max_hz = $f_max_hz
eye_span_ps = $eye_span_ps
EOF
cat >> "$stage/plots.gp" <<'EOF'

eval "set terminal ".terminal." enhanced"
set grid
set label 1 source at screen 0.01, 0.015 left font ",8" textcolor rgb "#808080" noenhanced
panel_title(corner) = corner eq least ? corner." (least bandwidth)" : corner
set palette defined (0 "#1f4fbf", 1 "#d62728")
unset colorbox
EOF
for bench in $benches; do
    if [ $bench = ac ]; then
        cat >> "$stage/plots.gp" <<'EOF'

# |Z_T| at every setting
set output stage."/bode.png"
set multiplot layout 1, words(corners) margins 0.08, 0.98, 0.16, 0.87 spacing 0.08 title "|Z_T| with 100 fF on OUT, setting 0 (62.5 dBOhm) to 9 (53.5 dBOhm)" noenhanced
set logscale x
set format x "10^{%L}"
set xrange [f_min_hz:f_max_hz]
set yrange [-30:70]
set xtics 10
set mxtics 10
set xlabel "f (Hz)"
set ylabel "|Z_T| (dBOhm)"
set key bottom left maxrows 5 title "setting" font ",9"
do for [c = 1:words(corners)] {
    corner = word(corners, c)
    set title panel_title(corner) noenhanced
    plot for [s = 0:9] sprintf("%s/ac/%s/ac_s%d_cl.txt", spec_dir, corner, s) \
        using 1:(20 * log10($2)) with lines lc palette frac s / 9.0 title sprintf("%d", s)
    unset label 1
}
unset multiplot
set label 1 source at screen 0.01, 0.015 left font ",8" textcolor rgb "#808080" noenhanced
unset logscale x
set format x "%g"
set xtics autofreq
set mxtics default
EOF
    else
        cat >> "$stage/plots.gp" <<'EOF'

# eye at the high- and low-gain settings
set output stage."/eye.png"
set multiplot layout words(corners), 2 margins 0.09, 0.98, 0.13, 0.87 spacing 0.06, 0.1 title "Eye of the prbs bench, two unit intervals" noenhanced
set xrange [0:eye_span_ps]
set yrange [*:*]
set xtics 400
unset key
do for [c = 1:words(corners)] {
    corner = word(corners, c)
    if (c == words(corners)) { set xlabel "t (ps)"; set format x "%g" } else { unset xlabel; set format x "" }
    do for [s in "0 9"] {
        if (s eq "0") { set ylabel "v_{OUT} (V)" } else { unset ylabel }
        set title panel_title(corner).(s eq "0" ? ", setting 0 (high gain)" : ", setting 9 (low gain)") noenhanced
        plot sprintf("%s/prbs/%s/eye_s%s.txt", spec_dir, corner, s) using 1:2 with lines lc rgb "#1f4fbf" lw 0.6
        unset label 1
    }
}
unset multiplot
set label 1 source at screen 0.01, 0.015 left font ",8" textcolor rgb "#808080" noenhanced
EOF
    fi
done
echo "unset output" >> "$stage/plots.gp"

# Any warning fails the run, because gnuplot still exits 0 when a curve
# has no valid points.
if ! gnuplot "$stage/plots.gp" > "$stage/gnuplot.log" 2>&1 || [ -s "$stage/gnuplot.log" ]; then
    cat "$stage/gnuplot.log" >&2
    echo "plots: gnuplot failed; nothing written to $out_dir" >&2
    exit 1
fi

# plot records, for the datasheet
expected=""
for bench in $benches; do
    case $bench in
        ac) plot=bode ;;
        prbs) plot=eye ;;
    esac
    [ -s "$stage/$plot.png" ] || { echo "plots: gnuplot wrote no $plot.png; nothing written to $out_dir" >&2; exit 1; }
    cat > "$stage/$plot.txt" <<EOF
# written by tools/plots_benches.sh (make plots); copy it to doc/ with $plot.png for the datasheet
plot = $plot.png
bench = $bench
run = $run
vectors = $spec_dir/$bench
corners = $corners
least_bandwidth = $least
EOF
    expected="$expected $plot.png $plot.txt"
done

mkdir -p "$out_dir"
for file in $expected; do
    mv "$stage/$file" "$out_dir/$file"
done
echo "plots:$(echo "$expected" | sed 's/ [a-z]*\.txt//g') in $out_dir, at $corners (least bandwidth: $least)"
