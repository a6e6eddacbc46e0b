#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# cosim.sh: compiles the d_cosim model of the modulator and ratio path
# ---------------------------------------------------------------------------
# usage: tb/cosim/cosim.sh [N_INT] [X] [OUT.vvp]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
n_int=${1:-24}
word=${2:-314573}
out=${3:-$root/build/cosim/loft_cosim_${n_int}_${word}.vvp}

if ! [[ $word =~ ^[0-9]+$ ]] || (( word > 1048575 )); then
    echo "cosim: X must be 0 to 1048575, not $word" >&2
    exit 1
fi

# ratio 16 only with X = 0, because y down to -3 would wrap p below 16
if ! [[ $n_int =~ ^[0-9]+$ ]] || ! { (( n_int >= 19 && n_int <= 25 )) || (( n_int == 16 && word == 0 )); }; then
    echo "cosim: N_INT must be 19 to 25, or 16 with X = 0, not $n_int" >&2
    exit 1
fi

mkdir -p "$(dirname "$out")"
iverilog -g2012 -s loft_cosim \
    -P loft_cosim.N_INT="$n_int" -P loft_cosim.X="$word" \
    -o "$out" \
    "$root/rtl/loft_dsm.sv" "$root/rtl/loft_ratio.sv" "$root/tb/cosim/loft_cosim.sv"
echo "$out"
