#!/bin/sh
# Schematic runs of the predict and noise benches at the three corners of
# the sizing notes, kept in build/prediction/schematic, then the table of
# doc/runs/prediction_table.tcl against them and a finished signoff run.
#   usage: sh doc/runs/prediction.sh   (after make tables, make and signoff run)
set -eu
out=build/prediction/schematic
rm -rf "$out"
for corner in tt ss_1v08_m40 ff_1v32_m40; do
    for bench in predict noise; do
        # a missed row exits non-zero too; the table script fails on missing vectors
        signoff sim signoff/tia.toml "$bench" --corner "$corner" --schematic --samples 0 > /dev/null || true
        mkdir -p "$out/$bench"
        cp -r "build/signoff/tia.sim.$bench/spec/$bench/$corner" "$out/$bench/$corner"
    done
done
tclsh doc/runs/prediction_table.tcl build/signoff/tia/spec "$out"
