#!/usr/bin/env bash
# Trip points of the tile's amplifiers, without mismatch and after each history, outside CI

set -euo pipefail
cd "$(dirname "$0")/.."

kit=${1:?usage: scripts/trips_study.sh KIT}
config=signoff/puf_$kit.toml
out=build/study/$kit/trips
# two ngspice processes for each run
jobs=${JOBS:-$(( $(nproc) / 2 ))}
[ -f "$config" ] || { echo "trips study: no configuration $config" >&2; exit 1; }
export OMP_NUM_THREADS=1
mkdir -p "$out"

sim() {
    local name=$1
    shift
    echo "trips study: signoff sim $config $* -> $out/$name"
    if ! signoff sim "$config" -j "$jobs" --out "$out/$name" "$@" >"$out/$name.log" 2>&1; then
        echo "trips study: signoff sim failed, see $out/$name.log" >&2
        exit 1
    fi
}

# memory of the read bench's chips whose bits differed after an opposite read, each as the read bench's sample,
# on the bits of the differing one's parity (bit 3 odd, bit 2 even) and on all bits where that bit is not known
sim memory_ss_cold_2 memory --corner ss_cold --samples 0 --at chip=2 --at parity=1
sim memory_ss_cold_73510004 memory --corner ss_cold --samples 0 --at chip=73510004
sim memory_sf_1 memory --corner sf --samples 0 --at chip=1 --at parity=0
sim memory_fs_4 memory --corner fs --samples 0 --at chip=4 --at parity=1

# systematic imbalance of every amplifier at the seven corners
sim imbalance imbalance --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,sf,fs --samples 0

for name in memory_ss_cold_2 memory_ss_cold_73510004 memory_sf_1 memory_fs_4 imbalance; do
    echo "trips study: $out/$name/spec/table.md"
done
