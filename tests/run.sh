#!/bin/sh
# Project tests

cd "$(dirname "$0")/.." || exit 1
passed=0
failed=0
log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Add one test's totals, counting a crash or a missing summary as a failure
tally() {
    name=$1
    status=$2
    summary=$(tail -n 1 "$log")
    if echo "$summary" | grep -Eq '^[0-9]+ passed, [0-9]+ failed$'; then
        set -- $summary
        passed=$((passed + $1))
        failed=$((failed + $3))
        if [ "$status" -ne 0 ] && [ "$3" -eq 0 ]; then
            failed=$((failed + 1))
            echo "$name: exit status $status with no failure counted"
        fi
    else
        failed=$((failed + 1))
        summary="no summary, exit status $status"
    fi
    if [ "$status" -ne 0 ]; then
        cat "$log"
    fi
    echo "$name: $summary"
}

# Run the Tcl tests
for test in tests/test_*.tcl; do
    echo "running $test"
    tclsh "$test" >"$log" 2>&1
    tally "$test" $?
done

# Build and run the controller bench
echo "running tests/tb_estero_ctrl.sv"
mkdir -p build/rtl
if iverilog -g2012 -Wall -o build/rtl/tb_estero_ctrl.vvp -s tb_estero_ctrl \
        tests/tb_estero_ctrl.sv rtl/estero_ctrl.sv >"$log" 2>&1; then
    vvp -N build/rtl/tb_estero_ctrl.vvp >"$log" 2>&1
    tally tests/tb_estero_ctrl.sv $?
else
    cat "$log"
    echo "tests/tb_estero_ctrl.sv: does not compile"
    failed=$((failed + 1))
fi

# Run the same bench on the synthesised netlist, as Yosys writes it and as the decks read it
echo "running tests/tb_estero_ctrl.sv on the gate netlists"
if make --no-print-directory -s rtl >"$log" 2>&1 &&
        tclsh tests/logic_verilog.tcl build/rtl/estero_ctrl_logic.spice \
            build/rtl/estero_ctrl_readback.v >>"$log" 2>&1; then
    for netlist in build/rtl/estero_ctrl_gates.v build/rtl/estero_ctrl_readback.v; do
        name="tests/tb_estero_ctrl.sv on $netlist"
        if iverilog -g2012 -Wall -o build/rtl/tb_estero_ctrl_gates.vvp -s tb_estero_ctrl \
                tests/tb_estero_ctrl.sv "$netlist" >"$log" 2>&1; then
            vvp -N build/rtl/tb_estero_ctrl_gates.vvp >"$log" 2>&1
            tally "$name" $?
        else
            cat "$log"
            echo "$name: does not compile"
            failed=$((failed + 1))
        fi
    done
else
    cat "$log"
    echo "tests/tb_estero_ctrl.sv: no gate netlist"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
