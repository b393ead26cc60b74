#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

CONFIG=crossings/angleclock.toml
BENCHES="vco_tune vco_start pump_sweep pump_follower model"
CORNERS="ss_hot_bcs ff_cold ff_hot_low ss_cold_bcs"
JOBS=${JOBS:-2}
OUT=build/crossings

mkdir -p "$OUT"

# signoff sim shortens its printed line, so the figures are taken from each post-script's log.
run_corner() {
    local corner=$1 bench
    signoff sim "$CONFIG" $BENCHES --corner "$corner" -j 1 --out "$OUT/$corner" > "$OUT/$corner.log" 2>&1
    echo "$?" > "$OUT/$corner.status"
    for bench in $BENCHES; do
        log="$OUT/$corner/spec/$bench/$corner/post.log"
        [ -f "$log" ] || log="$OUT/$corner/spec/$bench/$corner/command.log"
        if ! grep -hE '^[A-Za-z0-9_]+ = ' "$log" > "$OUT/$corner.$bench.txt" 2>/dev/null; then
            echo "no figures" > "$OUT/$corner.$bench.txt"
            echo 1 > "$OUT/$corner.status"
        fi
    done
}

# SIMULATIONS
for corner in $CORNERS; do
    while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do
        wait -n
    done
    echo "crossing $corner"
    run_corner "$corner" &
done
wait

# FIGURES
echo "corner,bench,figure,value" > "$OUT/figures.csv"
status=0
for corner in $CORNERS; do
    for bench in $BENCHES; do
        sed -nE "s/^([A-Za-z0-9_]+) = (.*)$/$corner,$bench,\1,\2/p" "$OUT/$corner.$bench.txt" >> "$OUT/figures.csv"
    done
    code=$(cat "$OUT/$corner.status")
    echo "$corner: signoff sim exit $code, log $OUT/$corner.log"
    [ "$code" = 0 ] || status=1
done
exit $status
