#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$project/flow/rf_sleep_sequencer/config.mk
sdc=$project/flow/rf_sleep_sequencer/constraint.sdc
build=${SIGNOFF_DIR:-$project/build/flow}
design=rf_sleep_sequencer

# tools and kit
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at the ORFS flow"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
drc_deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
[[ -f $drc_deck ]] || fail "missing $drc_deck"

# fresh work folders
mkdir -p "$build"
build=$(cd "$build" && pwd)
rm -rf "$build"/{logs,objects,reports,results}
log=$build/flow.log
: > "$log"

# the kit's deck asks for four threads, so a copy with one is run
sed 's/^threads([0-9]*)$/threads(1)/' "$drc_deck" > "$build/sky130hd.lydrc"
grep -q '^threads(1)$' "$build/sky130hd.lydrc" || fail "could not set one thread in the DRC deck"

# an outer make's jobserver would let ORFS run steps in parallel
orfs=(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL
    make -C "$build" -f "$FLOW_HOME/Makefile"
    DESIGN_CONFIG="$config" WORK_HOME="$build" FLOW_VARIANT=base
    NUM_CORES=1 KLAYOUT_DRC_FILE="$build/sky130hd.lydrc")

run_step() {
    echo "run_flow: make $1" >&2
    if ! "${orfs[@]}" "$1" >> "$log" 2>&1; then
        tail -n 30 "$log" >&2
        fail "ORFS target $1 failed, see $log"
    fi
}

# stock flow
run_step finish
run_step drc

results=$build/results/sky130hd/$design/base
reports=$build/reports/sky130hd/$design/base
logs=$build/logs/sky130hd/$design/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
    "$reports/drt_antennas.log" "$reports/6_drc.lyrdb" "$logs/5_2_route.log"; do
    [[ -f $file ]] || fail "missing $file"
done

# routing violations
route_drc=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
route_log=$(grep 'DRT-0199' "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p')
[[ -n $route_log ]] || fail "no final violation count in $logs/5_2_route.log"
[[ $route_drc == "$route_log" ]] || fail "route report has $route_drc violations, route log $route_log"
antenna=$(grep 'ANT-0002' "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p')
[[ -n $antenna ]] || fail "no antenna check in $logs/5_2_route.log"
grep -q '</report-database>' "$reports/6_drc.lyrdb" || fail "KLayout DRC report is incomplete"
klayout_drc=$(grep -c '<item>' "$reports/6_drc.lyrdb" || true)
violations=$((route_drc + antenna + klayout_drc))
echo "run_flow: detailed route $route_drc, antenna nets $antenna, KLayout DRC $klayout_drc" >&2

# sign-off timing, one corner a session
cat > "$build/corner_sta.tcl" << 'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# a driver without parasitics may only be one with no load, such as a tree's dummy load
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if { $name eq "" || [string match "Found *" $name] } {
        continue
    }
    set pin [get_pins -quiet $name]
    if { $pin eq "" } {
        error "unannotated driver $name is not a cell pin"
    }
    set net [get_nets -quiet -of_objects $pin]
    if { $net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
        error "net of $name has loads but no parasitics"
    }
}

sta::redirect_string_begin
check_setup -verbose
set setup_checks [sta::redirect_string_end]
if { [string trim $setup_checks] ne "" } {
    puts $setup_checks
    error "check_setup is not clean"
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical violations [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
    + [sta::max_fanout_violation_count] }]"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
EOF

slack_of() {
    sed -n "s/^worst slack $1 \([-0-9.]*\)$/\1/p" "$2"
}

setup_slacks=()
hold_slacks=()
for corner in SLOW FAST; do
    lib=$("${orfs[@]}" -s "print-${corner}_LIB_FILES" 2>> "$log" | sed -n "s/^${corner}_LIB_FILES: //p")
    [[ -n $lib && -f $lib ]] || fail "no Liberty file for the ${corner,,} corner"
    sta_log=$build/sta_${corner,,}.log
    if ! CORNER_LIB=$lib FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
        FINAL_SDC=$sdc openroad -no_init -threads 1 -exit "$build/corner_sta.tcl" > "$sta_log" 2>&1; then
        tail -n 20 "$sta_log" >&2
        fail "timing at the ${corner,,} corner failed, see $sta_log"
    fi
    if grep -q '^\(Error\|\[ERROR\)' "$sta_log"; then
        fail "errors in $sta_log"
    fi
    setup=$(slack_of max "$sta_log")
    hold=$(slack_of min "$sta_log")
    electrical=$(sed -n 's/^electrical violations \([0-9]*\)$/\1/p' "$sta_log")
    [[ -n $setup && -n $hold && -n $electrical ]] || fail "no worst slack or electrical check in $sta_log"
    echo "run_flow: ${corner,,} corner $(basename "$lib"), setup $setup ns, hold $hold ns," \
        "$electrical slew, capacitance or fanout violations" >&2
    setup_slacks+=("$setup")
    hold_slacks+=("$hold")
done

lowest() {
    printf '%s\n' "$@" | sort -g | head -n 1
}

echo "route_violations = $violations"
echo "setup_slack_ns = $(lowest "${setup_slacks[@]}")"
echo "hold_slack_ns = $(lowest "${hold_slacks[@]}")"

echo "run_flow: CPU time of the script, then of its tools (user, system)" >&2
times >&2
