# The run folder of `signoff sim` that the scripts beside this file start from, sourced by them.

# Checks RUN_DIR and sets run and spiceinit, or stops naming the script.
run_folder() {
    script=$1
    [ $# -eq 2 ] || { echo "usage: sh doc/runs/$script.sh RUN_DIR" >&2; exit 2; }
    run=$(cd "$2" 2>/dev/null && pwd) || { echo "$script: no folder $2" >&2; exit 1; }
    [ -f "$run/run.sp" ] && [ -f "$run/cells.spice" ] || { echo "$script: $run has no run.sp and cells.spice" >&2; exit 1; }
    command -v ngspice >/dev/null || { echo "$script: ngspice is not on PATH" >&2; exit 1; }
    spiceinit=$(dirname "$(dirname "$(dirname "$run")")")/spice/.spiceinit
    [ -f "$spiceinit" ] || { echo "$script: no .spiceinit at $spiceinit" >&2; exit 1; }
}

# The deck's netlist part, without the benches' own nodesets, its cells
# included from the run folder.
netlist_part() {
    awk '/^\.control/ { exit } /^\.nodeset/ || /^\.param first_/ { next } { print }' "$run/run.sp" |
        sed "s|^\.include cells.spice|.include $run/cells.spice|"
}

# Runs $work/deck.sp with ngspice and prints the log's lines that match the
# pattern, or stops naming the script.
run_deck() {
    (cd "$work" && ngspice -b deck.sp > deck.log 2>&1) || { tail -20 "$work/deck.log" >&2; echo "$script: ngspice failed" >&2; exit 1; }
    grep "$1" "$work/deck.log" || { tail -20 "$work/deck.log" >&2; echo "$script: the deck printed no result" >&2; exit 1; }
}
