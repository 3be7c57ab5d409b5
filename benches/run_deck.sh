#!/usr/bin/env bash
# usage: benches/run_deck.sh DECK FOLDER
# exits 1 on an ngspice error and 3 when only a .meas failed
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 DECK FOLDER" >&2
    exit 2
fi
: "${PDK_ROOT:?PDK_ROOT is not set}"
deck=$(realpath "$1")
folder=$2
ngspice_dir=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice

mkdir -p "$folder"
cat > "$folder/.spiceinit" <<INIT
set num_threads=1
set rndseed=1
setcs sourcepath = ( \$sourcepath $ngspice_dir/models )
osdi $ngspice_dir/osdi/psp103.osdi
osdi $ngspice_dir/osdi/psp103_nqs.osdi
INIT

cd "$folder"
status=0
ngspice -b "$deck" > ngspice.log 2>&1 || status=$?
if [ $status -ne 0 ]; then
    echo "$0: ngspice exited with $status, see $folder/ngspice.log" >&2
    exit 1
fi

# ngspice exits 0 after most netlist errors, so the log is searched as well
errors=$(grep -i -E '^ *error|simulation interrupted|no simulations run' ngspice.log | grep -v -i 'measure' || true)
if [ -n "$errors" ]; then
    echo "$errors" >&2
    exit 1
fi
if grep -q -E '^ *\.meas.* failed' ngspice.log; then
    exit 3
fi
