#!/bin/sh
set -u
cd "$(dirname "$0")/.."

magicrc="${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc"
logs=build/test
mkdir -p "$logs"
passed=0
failed=0

. tests/tally.sh

run_suite() {
    name=$1
    shift
    log="$logs/$name.out"
    "$@" >"$log" 2>&1 </dev/null
    status=$?
    cat "$log"
    if [ "$status" -ne 0 ]; then
        echo "suite $name exited with status $status"
    fi
    set -- $(tally "$log" "$status")
    passed=$((passed + $1))
    failed=$((failed + $2))
}

run_suite tally sh tests/tally.test.sh
run_suite library magic -dnull -noconsole -rcfile "$magicrc" tests/library.test.tcl
run_suite xres magic -dnull -noconsole -rcfile "$magicrc" tests/xres.test.tcl
run_suite matched magic -dnull -noconsole -rcfile "$magicrc" tests/matched.test.tcl
run_suite mimcap magic -dnull -noconsole -rcfile "$magicrc" tests/mimcap.test.tcl
run_suite place magic -dnull -noconsole -rcfile "$magicrc" tests/place.test.tcl
run_suite symbol magic -dnull -noconsole -rcfile "$magicrc" tests/symbol.test.tcl
run_suite delta_v tclsh tests/delta_v.test.tcl
run_suite sim_point tclsh tests/sim_point.test.tcl
run_suite switch_bench tclsh tests/switch_bench.test.tcl
run_suite matching_bench tclsh tests/matching_bench.test.tcl
run_suite bench_decks tclsh tests/bench_decks.test.tcl
run_suite passives tclsh tests/passives.test.tcl
run_suite native_leakage tclsh tests/native_leakage.test.tcl
run_suite cace_agree tclsh tests/cace_agree.test.tcl
run_suite options tclsh tests/options.test.tcl
run_suite netlist tclsh tests/netlist.test.tcl
run_suite watch_nodes tclsh tests/watch_nodes.test.tcl
run_suite floating_nodes tclsh tests/floating_nodes.test.tcl
run_suite comparator_bench tclsh tests/comparator_bench.test.tcl
run_suite quiescent_bench tclsh tests/quiescent_bench.test.tcl
run_suite bias_bench tclsh tests/bias_bench.test.tcl
run_suite bias_start_bench tclsh tests/bias_start_bench.test.tcl
run_suite loop_bench tclsh tests/loop_bench.test.tcl
run_suite quiescent_agree tclsh tests/quiescent_agree.test.tcl
run_suite offset_agree tclsh tests/offset_agree.test.tcl
run_suite comparator_topology tclsh tests/comparator_topology.test.tcl
run_suite runaway tclsh tests/runaway.test.tcl
run_suite bias_tc tclsh tests/bias_tc.test.tcl
run_suite bias_cost tclsh tests/bias_cost.test.tcl
run_suite bias_step tclsh tests/bias_step.test.tcl

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
