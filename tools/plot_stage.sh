# The gnuplot terminal and the staging folder of the plot scripts, sourced by them.

command -v gnuplot >/dev/null 2>&1 || { echo "plots: gnuplot is not on PATH (Debian package gnuplot-nox)" >&2; exit 1; }

# Sets terminal: pngcairo when this gnuplot has it, else png.
#   png_terminal WIDTH HEIGHT PNGCAIRO_OPTIONS PNG_OPTIONS
png_terminal() {
    if gnuplot -e 'set print "-"; print strstrt(" ".GPVAL_TERMINALS." ", " pngcairo ") > 0' 2>/dev/null | grep -q '^1$'; then
        terminal="pngcairo size $1,$2 $3"
    else
        terminal="png size $1,$2 $4"
    fi
}

# Sets stage, a folder beside OUT_DIR that is removed on exit.
#   stage_folder OUT_DIR PREFIX
stage_folder() {
    mkdir -p "$(dirname "$1")"
    stage=$(mktemp -d "$(dirname "$1")/.$2.XXXXXX")
    trap 'rm -rf "$stage"' EXIT
    trap 'exit 1' HUP INT TERM
}
