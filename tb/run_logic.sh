#!/bin/bash
# ==============================================================================
# run_logic.sh       sequencer bench and reset test in Icarus
# ==============================================================================
set -u

out=build/logic
rtl=rtl/waktrim_ctrl.sv
mkdir -p "$out"

# ------------------------------------------------------------------ one testbench
# compile, run, and pass its log on; a failed compile, a vvp error or a
# missing figure line ends the bench with an error
run() {
    local name=$1 figure=$2
    shift 2
    rm -f "$out/$name.vvp" "$out/$name.log"

    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log"
        echo "run_logic: $name does not compile" >&2
        return 1
    fi

    vvp -n "$out/$name.vvp" +params="$out/${name}_params.txt" >"$out/$name.log" 2>&1
    local status=$?
    cat "$out/$name.log"
    if [ $status -ne 0 ]; then
        echo "run_logic: $name stopped with status $status" >&2
        return 1
    fi
    if [ "$(grep -cE "^$figure = [0-9]+$" "$out/$name.log")" -ne 1 ]; then
        echo "run_logic: $name printed no single $figure line" >&2
        return 1
    fi
}

# ------------------------------------------------------------------ both benches
status=0
run sequencer failures tb/sequencer_tb.sv $rtl model/waktrim_model.sv || status=1
run reset reset_unknowns tb/reset_tb.sv $rtl || status=1

# CPU time of the simulations, user then system
echo "run_logic: CPU time of iverilog and vvp" >&2
times >&2

if [ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ]; then
    cp "$out"/*.log "$SIGNOFF_DIR"/
fi
exit $status
