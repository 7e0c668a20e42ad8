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

        # A row that was not measured is a failure, whatever the exit code says.
        if grep -q -E "^row .*not measured" "$run.log" || ! grep -q -E "^row [a-z_0-9]+, (met|missed)" "$run.log"; then
            echo "FAILED: $bench at $corner gave no figure, see $run.log"
            failed=1
        elif [ $status -ne 0 ]; then
            echo "MISSED: $bench at $corner, see $run.log"
            failed=1
        fi
    done
done

[ $failed -eq 0 ] && echo "every crossing row met" || echo "CROSSING RUNS FAILED OR MISSED"
exit $failed
