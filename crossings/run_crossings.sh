#!/bin/bash
# Crossing runs of the window and loop benches
#
# Runs one bench at one crossing corner at a time, never more than two
# ngspice runs together. Usage: crossings/run_crossings.sh [corner ...]

set -u
cd "$(dirname "$0")/.."
config=crossings/picoregulator_crossings.toml
corners=${*:-ss_wcs_cold_low ff_bcs_hot_low ss_bcs_cold_low ff_wcs_hot_high}
out=build/crossings
mkdir -p $out

# record the tree the runs used
echo "commit $(git rev-parse HEAD)$(git diff --quiet HEAD -- benches cells cosim rtl xschem || echo ' with local changes')" | tee $out/commit.txt

for corner in $corners; do
    # window block alone
    echo "crossing $corner: window"
    signoff sim $config window --corner $corner --samples 0 --out $out/window_$corner > $out/window_$corner.log 2>&1
    grep -E '^window |^row' $out/window_$corner.log

    # whole loop at 1 and 4 mA, one run after the other
    echo "crossing $corner: regulation at 1 and 4 mA"
    signoff sim $config regulation --corner $corner -j 1 --out $out/regulation_$corner > $out/regulation_$corner.log 2>&1
    grep -E '^regulation |^row' $out/regulation_$corner.log
done
