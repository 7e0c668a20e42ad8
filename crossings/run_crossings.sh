#!/bin/bash
# Crossing runs of the window and loop benches

set -uo pipefail
cd "$(dirname "$0")/.."
config=crossings/picoregulator_crossings.toml
benches=${BENCHES:-window regulation}
out=${CROSSINGS_OUT:-build/crossings}
mkdir -p "$out"

# The corner ss_wcs_cold_low is exactly slow_cold, so it runs only when named.
corners=${*:-ff_bcs_hot_low ss_bcs_cold_low ff_wcs_hot_high}

# record the tree the runs used
echo "commit $(git rev-parse HEAD)$(git diff --quiet HEAD -- benches cells cosim rtl scripts xschem || echo ' with local changes')" | tee "$out/commit.txt"

# run each bench at each corner, at most two ngspice runs at a time
failed=0
for corner in $corners; do
    for bench in $benches; do
        run=$out/${bench}_$corner
        echo "crossing $corner: $bench started $(date -u +%H:%M:%S)"
        start=$SECONDS
        signoff sim $config $bench --corner $corner --samples 0 -j 2 --out "$run" > "$run.log" 2>&1
        status=$?
        echo "crossing $corner: $bench took $((SECONDS - start)) s, exit $status"
        grep -E "^$bench |^row " "$run.log"

        # a run that gave no figure is a failure, whatever the exit code says
        if [ $status -ne 0 ] || ! grep -q -E "^$bench .*_mv = " "$run.log"; then
            echo "FAILED: $bench at $corner, see $run.log"
            failed=1
        fi
    done
done

[ $failed -eq 0 ] && echo "all crossing runs gave their figures" || echo "CROSSING RUNS FAILED"
exit $failed
