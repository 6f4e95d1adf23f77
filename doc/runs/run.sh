#!/bin/sh
# Runs one deck of doc/runs in a fresh folder with the kit's .spiceinit,
# one thread, and prints its `name = value` lines. Usage: sh doc/runs/run.sh DECK
set -eu
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
dir=$(mktemp -d)
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$dir/"
cd "$dir"
ngspice -b "$deck" > run.out 2>&1 || { cat run.out; exit 1; }
grep -E '^[a-z_0-9]+ = ' run.out
rm -rf "$dir"
