#!/usr/bin/env bash
# Checks of the statistics benches, outside CI

set -euo pipefail
cd "$(dirname "$0")/.."

kit=${1:?usage: scripts/statistics_study.sh KIT}
python=${PYTHON:-build/venv/bin/python}
config=signoff/puf_$kit.toml
runs=build/signoff/puf_$kit

# trip points of the short read against the full read, one chip at three temperatures
echo "statistics study: trip points, short and full read"
signoff sim "$config" shortcheck --corner tt --at temp=-40,27,125 --samples 2 -j 2

# two noisy reads of the same chips at tt, 1.62 V and 125 C
echo "statistics study: two reads of 64 chips"
signoff sim "$config" repeat --corner tt --at vdd=1.62 --at temp=125 --samples 16 -j 8
"$python" -m daedal.studies.statistics repeat "$runs.sim.repeat/spec/repeat/"*/

# the read bench's chips in the short read, against the read bench of the last sign-off run
echo "statistics study: the read bench's chips"
signoff sim "$config" settled --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,sf,fs --samples 4 -j 8
"$python" -m daedal.studies.statistics settled "$runs.sim.settled/spec/settled" "$runs/spec/read"

# challenge distance against ideal comparators on the chal bench's chips
echo "statistics study: challenge distance against ideal comparators"
"$python" -m daedal.studies.statistics chal "$runs/spec/chal/"*/
