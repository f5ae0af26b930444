#!/usr/bin/env bash
# Times one cold and one warm extraction of a pad at the three corners on two cores, in a scratch copy of the
# committed tree so that the project's own cache is neither used nor touched.
set -euo pipefail
pad=${1:-sg13g2_IOPadOut16mA}
cores=${CORES:-0,1}
root=$(git rev-parse --show-toplevel)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
git -C "$root" archive HEAD | tar -x -C "$work"
cd "$work"

run() {
  local start end
  start=$(date +%s.%N)
  PYTHONPATH="$work" taskset -c "$cores" python3 -m iscorr extract --pad "$pad" --corner typ,slow,fast -o build/ibis/ -j 2 > /dev/null
  end=$(date +%s.%N)
  echo "$end - $start" | bc
}

cold=$(run)
warm=$(run)
echo "$pad, three corners, cores $cores: cold cache $cold s, warm cache $warm s"
