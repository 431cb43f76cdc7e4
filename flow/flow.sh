#!/bin/bash
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$PWD
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not point at the OpenROAD flow scripts"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# STOCK FLOW
# The stock flow remakes nothing after a change to the SDC or the config, so every run starts
# from synthesis.
mkdir -p "$out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
(cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" finish) \
    > "$out/flow.log" 2>&1 || fail "the stock flow failed, see $out/flow.log"

results=$out/results/sky130hd/abesin_search/base
logs=$out/logs/sky130hd/abesin_search/base
reports=$out/reports/sky130hd/abesin_search/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || fail "the flow left no $file"
done

# ROUTING VIOLATIONS
violations=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"
listed=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] || fail "the router's log gives $violations violations, its report lists $listed"

# TIMING, ONE SESSION A CORNER
cat > "$out/sta.tcl" <<'EOF'
read_liberty $env(FLOW_LIBERTY)
read_db $env(FLOW_RESULTS)/6_final.odb
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_RESULTS)/6_final.spef
check_setup -verbose

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE" && ![string match *decap* [$master getName]]} { incr cells }
}

puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
puts "cells = $cells"
EOF

number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
declare -A setup hold
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    FLOW_LIBERTY=$lib FLOW_RESULTS=$results FLOW_SDC=$root/flow/abesin_search.sdc \
        openroad -threads 2 -no_init -exit "$out/sta.tcl" > "$out/sta_$corner.log" 2>&1 \
        || fail "OpenSTA failed at the $corner corner, see $out/sta_$corner.log"
    ! grep -q '^\[ERROR' "$out/sta_$corner.log" || fail "OpenSTA reported an error at the $corner corner, see $out/sta_$corner.log"

    setup[$corner]=$(sed -En "s/^setup_slack = ($number)$/\1/p" "$out/sta_$corner.log")
    hold[$corner]=$(sed -En "s/^hold_slack = ($number)$/\1/p" "$out/sta_$corner.log")
    cells=$(sed -En 's/^cells = ([0-9]+)$/\1/p' "$out/sta_$corner.log")
    [ -n "${setup[$corner]}" ] && [ -n "${hold[$corner]}" ] && [ -n "$cells" ] \
        || fail "no slack or cell count in $out/sta_$corner.log"

    # An unconstrained design gives a slack of about 1e30.
    awk -v s="${setup[$corner]}" -v h="${hold[$corner]}" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' \
        || fail "no constrained path at the $corner corner"
done

# FIGURES
awk -v ss="${setup[slow]}" -v sf="${setup[fast]}" -v hs="${hold[slow]}" -v hf="${hold[fast]}" 'BEGIN {
    printf "setup_slack_slow_ns = %.3f\nsetup_slack_fast_ns = %.3f\n", ss, sf
    printf "hold_slack_slow_ns = %.3f\nhold_slack_fast_ns = %.3f\n", hs, hf
    printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\n", (ss < sf ? ss : sf), (hs < hf ? hs : hf)
}'
echo "violations = $violations"
echo "cells = $cells"
