#!/bin/sh
# Plots of the device tables for `make plots`, drawn with gnuplot.
#   usage: sh tools/plots.sh TABLE_DIR OUT_DIR
set -eu
. "$(dirname "$0")/plot_stage.sh"

[ $# -eq 2 ] || { echo "usage: sh tools/plots.sh TABLE_DIR OUT_DIR" >&2; exit 2; }
table_dir=${1%/}
out_dir=${2%/}
grid=$(dirname "$0")/../char/grid.tcl

# bias points
l_um=0.25
vds_v=0.6
vsb_v=0
fb_l_um=0.5
fb_fw_um=5
fb_vsb_v=0.6

[ -d "$table_dir" ] || { echo "plots: table folder $table_dir is missing; run make tables first" >&2; exit 1; }
[ -r "$grid" ] || { echo "plots: $grid is missing" >&2; exit 1; }
triode_vds_v=$(awk '$1 == "triode_vds_v" { print $2 }' "$grid")
[ -n "$triode_vds_v" ] || { echo "plots: $grid sets no triode_vds_v" >&2; exit 1; }

# A table must hold the columns we plot and at least two rows at the bias
# point, because gnuplot only warns about a curve without points and draws
# the rest of the plot.
check_table() {
    if [ ! -s "$1" ]; then
        echo "plots: table $1 is missing or empty" >&2
        return 1
    fi
    rows=$(awk -F, -v vds="$2" -v vsb="$3" -v needed="$4" '
        function near(x, v) { return (x - v < 1e-6 && v - x < 1e-6) }
        /^#/ { next }
        !header {
            for (i = 1; i <= NF; i++) col[$i] = i
            n = split(needed, names, " ")
            for (i = 1; i <= n; i++) if (!(names[i] in col)) { print "no column " names[i]; exit }
            header = 1
            next
        }
        (vds == "" || near($col["vds_v"], vds)) && near($col["vsb_v"], vsb) { count++ }
        END { if (header) print count + 0 }' "$1")
    case $rows in
        ''|no*) echo "plots: table $1 has ${rows:-no column line}" >&2; return 1 ;;
    esac
    if [ "$rows" -lt 2 ]; then
        echo "plots: table $1 has $rows rows at ${2:+V_DS = $2 V, }V_SB = $3 V" >&2
        return 1
    fi
}

# tables needed
bad=0
mos_columns="vds_v vsb_v id_per_w_a_per_um gm_over_id_per_v gm_over_gds ft_hz"
triode_columns="vgs_v vsb_v r_on_w_ohm_um"
expected=""
for temp in m40c 27c; do
    for corner in tt ss ff sf fs; do
        check_table "$table_dir/sg13_lv_nmos_${corner}_${temp}_l${l_um}_fw2.mos.csv" $vds_v $vsb_v "$mos_columns" || bad=1
        check_table "$table_dir/sg13_lv_pmos_${corner}_${temp}_l${l_um}_fw4.mos.csv" $vds_v $vsb_v "$mos_columns" || bad=1
    done
    for device in sg13_lv_nmos sg13_lv_pmos; do
        expected="$expected ${device}_${temp}_gmid.png ${device}_${temp}_gmgds.png ${device}_${temp}_ft.png"
    done
done
for corner in tt ss; do
    for temp in m40c 27c 125c; do
        check_table "$table_dir/sg13_lv_nmos_${corner}_${temp}_l${fb_l_um}_fw${fb_fw_um}.triode.csv" "" $fb_vsb_v "$triode_columns" || bad=1
    done
    expected="$expected sg13_lv_nmos_${corner}_ronw.png"
done
[ $bad -eq 0 ] || { echo "plots: tables missing or incomplete in $table_dir; nothing written" >&2; exit 1; }

png_terminal 800 560 "font 'Sans,11' linewidth 1.5" "linewidth 2"

# staging folder beside OUT_DIR
stage_folder "$out_dir" plots

cat > "$stage/plots.gp" <<EOF
# written by tools/plots.sh
table_dir = "$table_dir"
stage = "$stage"
terminal = "$terminal"
l_um = "$l_um"
vds_v = $vds_v
vsb_v = $vsb_v
fb_l_um = "$fb_l_um"
fb_fw_um = "$fb_fw_um"
fb_vsb_v = $fb_vsb_v
triode_vds_v = $triode_vds_v
EOF
cat >> "$stage/plots.gp" <<'EOF'

set datafile separator ","
set datafile commentschars "#"
eval "set terminal ".terminal." enhanced"
set grid
set mxtics
set mytics
set label 1 "tools/plots.sh" at screen 0.99, 0.02 right font ",8" textcolor rgb "#808080"

# corner colours (tt ss ff sf fs)
corners = "tt ss ff sf fs"
set linetype 1 lc rgb "#000000"
set linetype 2 lc rgb "#1f4fbf"
set linetype 3 lc rgb "#d62728"
set linetype 4 lc rgb "#2ca02c"
set linetype 5 lc rgb "#e08a00"

# table files and row selection
# Below about 10 pA/um gm/ID falls again as the current drops, so the plots
# against gm/ID leave those rows out to avoid a second, folded branch.
id_floor_a_per_um = 1e-11
table(device, corner, temp, l, fw, kind) = sprintf("%s/%s_%s_%s_l%s_fw%s.%s.csv", table_dir, device, corner, temp, l, fw, kind)
near(x, v) = abs(x - v) < 1e-6
at_bias(y) = near(column("vds_v"), vds_v) && near(column("vsb_v"), vsb_v) ? y : NaN
strong(y) = column("id_per_w_a_per_um") >= id_floor_a_per_um ? at_bias(y) : NaN
at_fb_bias(y) = near(column("vsb_v"), fb_vsb_v) ? y : NaN

# inverter devices over the corners
devices = "sg13_lv_nmos sg13_lv_pmos"
device_names = "sg13\\_lv\\_nmos sg13\\_lv\\_pmos"
finger_widths_um = "2 4"
id_names = "I_D |I_D|"
vds_names = "V_{DS} |V_{DS}|"
temps = "m40c 27c"
temps_c = "-40 27"
do for [i = 1:2] {
    device = word(devices, i)
    fw = word(finger_widths_um, i)
    id_name = word(id_names, i)
    do for [j = 1:2] {
        temp = word(temps, j)
        set title sprintf("%s, L = %s um, W_f = %s um, %s = %g V, V_{SB} = %g V, %s C", \
            word(device_names, i), l_um, fw, word(vds_names, i), vds_v, vsb_v, word(temps_c, j))

        set output sprintf("%s/%s_%s_gmid.png", stage, device, temp)
        set logscale x
        set format x "10^{%L}"
        unset logscale y
        set format y "%g"
        set xrange [*:*]
        set yrange [0:*]
        set xlabel id_name."/W (A/um)"
        set ylabel "g_m/I_D (1/V)"
        set key top right
        plot for [c = 1:5] table(device, word(corners, c), temp, l_um, fw, "mos") \
            using (at_bias(column("id_per_w_a_per_um"))):(column("gm_over_id_per_v")) \
            with lines lt c title word(corners, c)

        set output sprintf("%s/%s_%s_gmgds.png", stage, device, temp)
        unset logscale x
        set format x "%g"
        set xrange [0:*]
        set yrange [0:*]
        set xlabel sprintf("g_m/I_D (1/V), at %s/W > %g pA/um", id_name, id_floor_a_per_um * 1e12)
        set ylabel "g_m/g_{ds}"
        set key top left
        plot for [c = 1:5] table(device, word(corners, c), temp, l_um, fw, "mos") \
            using (strong(column("gm_over_id_per_v"))):(column("gm_over_gds")) \
            with lines lt c title word(corners, c)

        set output sprintf("%s/%s_%s_ft.png", stage, device, temp)
        set logscale y
        set format y "%g"
        set yrange [0.01:100]
        set ylabel "f_T (GHz)"
        set key top right
        plot for [c = 1:5] table(device, word(corners, c), temp, l_um, fw, "mos") \
            using (strong(column("gm_over_id_per_v"))):(column("ft_hz") / 1e9) \
            with lines lt c title word(corners, c)
    }
}

# feedback device over temperature
fb_temps = "m40c 27c 125c"
fb_temps_c = "-40 27 125"
fb_colours = "#1f4fbf #000000 #d62728"
do for [corner in "tt ss"] {
    set output sprintf("%s/sg13_lv_nmos_%s_ronw.png", stage, corner)
    set title sprintf("sg13\\_lv\\_nmos, L = %s um, W_f = %s um, V_{DS} = %g V, V_{SB} = %g V, %s", \
        fb_l_um, fb_fw_um, triode_vds_v, fb_vsb_v, corner)
    unset logscale x
    set format x "%g"
    set logscale y
    set format y "10^{%L}"
    set xrange [*:*]
    set yrange [*:*]
    set xlabel "V_{GS} (V)"
    set ylabel "R_{on} W (Ohm um)"
    set key top right
    plot for [t = 1:3] table("sg13_lv_nmos", corner, word(fb_temps, t), fb_l_um, fb_fw_um, "triode") \
        using (column("vgs_v")):(at_fb_bias(column("r_on_w_ohm_um"))) \
        with lines lc rgb word(fb_colours, t) title word(fb_temps_c, t)." C"
}
unset output
EOF

# Any warning fails the run, because gnuplot still exits 0 when a curve
# has no valid points.
if ! gnuplot "$stage/plots.gp" > "$stage/gnuplot.log" 2>&1 || [ -s "$stage/gnuplot.log" ]; then
    cat "$stage/gnuplot.log" >&2
    echo "plots: gnuplot failed; nothing written to $out_dir" >&2
    exit 1
fi
for png in $expected; do
    [ -s "$stage/$png" ] || { echo "plots: gnuplot wrote no $png; nothing written to $out_dir" >&2; exit 1; }
done

mkdir -p "$out_dir"
for png in $expected; do
    mv "$stage/$png" "$out_dir/$png"
done
echo "plots: $(echo $expected | wc -w) plots in $out_dir"
