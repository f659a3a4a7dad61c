#!/usr/bin/env bash
# Run a randomizer logic bench in Icarus
set -euo pipefail

bench=${1:?usage: run.sh bench|reset}
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

case "$bench" in
    bench)
        echo "writing vectors from the model"
        python3 -m model.logic_vectors "$work/vectors.hex"
        top=randomizer_bench
        args=("+vectors=$work/vectors.hex")
        figures=(failures checks)
        ;;
    reset)
        top=randomizer_reset
        args=()
        figures=(unknown_outputs)
        ;;
    *)
        echo "unknown bench $bench" >&2
        exit 2
        ;;
esac

echo "compiling $top"
iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" "$root/rtl/randomizer.sv" "$root/tests/logic/$top.sv"
vvp -n "$work/$top.vvp" "${args[@]}" | tee "$work/$top.log"

# a bench that printed no figure has failed
for figure in "${figures[@]}"; do
    grep -q "^$figure = [0-9]" "$work/$top.log" || { echo "no $figure in the log" >&2; exit 1; }
done
