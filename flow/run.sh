#!/bin/sh
# ============================================================================
# run.sh  Place and route of cal_sar with its corner figures
# ============================================================================

set -eu

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-build/flow}
case $work in
    /*) ;;
    *)  work=$root/$work ;;
esac

design=cal_sar
platform=sky130hd
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
openroad=${OPENROAD_EXE:-$flow_home/../tools/install/OpenROAD/bin/openroad}
python=${PYTHON_EXE:-python3}

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

[ -f rtl/cal_sar.sv ] || fail "start in the project root"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Make does not track the config variables, so each run starts from empty
# design folders.
for stage in logs objects reports results; do
    rm -rf "$work/$stage/$platform/$design"
done
mkdir -p "$work"

if ! (cd "$work" && make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
        > "$work/flow.log" 2>&1); then
    tail -n 30 "$work/flow.log" >&2
    fail "flow failed, log in $work/flow.log"
fi

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

violations=$("$python" - "$logs/5_2_route.json" <<'PY'
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
if type(value) is not int:
    sys.exit("unreadable violation count")
print(value)
PY
) || fail "no route violation count in $logs/5_2_route.json"

# ----------------------------------------------------------------------------
# Corner timing
# ----------------------------------------------------------------------------

setups=
holds=
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$(cd "$work" && make -s -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "print-$variable" \
        | sed -n "s/^$variable: *//p")
    [ -f "$liberty" ] || fail "no Liberty file for the $corner corner"

    report=$work/sta_$corner.log
    CORNER_LIBERTY=$liberty FINAL_RESULTS=$results SDC_FILE=$root/flow/cal_sar.sdc \
        "$openroad" -no_init -no_splash -threads 1 -exit "$root/flow/corner_sta.tcl" \
        > "$report" 2>&1 || { tail -n 5 "$report" >&2; fail "timing failed at the $corner corner"; }
    corner_setup=$(awk '$1 == "setup" { print $2 }' "$report")
    corner_hold=$(awk '$1 == "hold" { print $2 }' "$report")
    [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack in $report"
    setups="$setups $corner_setup"
    holds="$holds $corner_hold"
done

worst() {
    printf '%s\n' "$@" | awk 'NR == 1 || $1 < low { low = $1 } END { print low }'
}

echo "route_violations = $violations"
echo "setup_slack_ns = $(worst $setups)"
echo "hold_slack_ns = $(worst $holds)"
