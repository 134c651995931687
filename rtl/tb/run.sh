#!/bin/sh
# ============================================================================
# run.sh  Icarus runs of the calibration logic benches
# ============================================================================

set -u

case "${1:-}" in
    logic)
        top=cal_sar_tb
        sources="rtl/cal_sar.sv rtl/tb/frontend_model.sv rtl/tb/cal_sar_tb.sv"
        figures="checks failures"
        ;;
    reset)
        top=cal_sar_reset_tb
        sources="rtl/cal_sar.sv rtl/tb/cal_sar_reset_tb.sv"
        figures="edges_checked unknown_outputs"
        ;;
    *)
        echo "usage: sh rtl/tb/run.sh logic|reset" >&2
        exit 2
        ;;
esac

bench=$1
dir=${SIGNOFF_DIR:-build/logic}
image=$dir/$bench.vvp
log=$dir/$bench.log

mkdir -p "$dir" || exit 1
rm -f "$image" "$log"

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------
if ! iverilog -g2012 -Wall -s "$top" -o "$image" $sources; then
    echo "run.sh: $bench did not compile" >&2
    exit 1
fi

vvp -n "$image" > "$log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 "$log" >&2
    echo "run.sh: $bench simulation ended with status $status" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Each figure must appear exactly once, or the run counts as broken and
# prints none of them.
for name in $figures; do
    count=$(grep -c -E "^$name = [0-9]+\$" "$log")
    if [ "$count" -ne 1 ]; then
        echo "run.sh: $bench printed $count lines for $name, not 1" >&2
        exit 1
    fi
done

grep -E "^(FAIL|UNKNOWN) " "$log" >&2
for name in $figures; do
    grep -E "^$name = [0-9]+\$" "$log"
done
exit 0
