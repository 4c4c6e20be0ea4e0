#!/bin/sh
set -u

run=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run"

stop() {
    echo "logic_bench: $1" >&2
    exit 1
}

# count of the one "failures = N" line that a simulation log ends with
count() {
    lines=$(grep -c '^failures = [0-9][0-9]*$' "$1")
    [ "$lines" = 1 ] || stop "$1 has $lines failure counts, expected one"
    sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$1"
}

simulate() {
    name=$1
    shift
    iverilog -g2012 -Wall -Wno-timescale -o "$run/$name.vvp" "$@" >"$run/$name.compile.log" 2>&1 ||
        stop "$name does not compile, see $run/$name.compile.log"
    vvp -n "$run/$name.vvp" >"$run/$name.log" 2>&1 || stop "$name stopped, see $run/$name.log"
    count "$run/$name.log"
}

[ -f model/coquad_model.sv ] || stop "model/coquad_model.sv is missing"

# closed loop through the model
bench=$(simulate trim_tb rtl/coquad_trim_tb.sv rtl/coquad_trim.sv model/coquad_model.sv) || exit 1

# reset test on the RTL and on a generic netlist, where an unknown is not hidden by an if
reset_rtl=$(simulate reset_rtl rtl/coquad_trim_reset_tb.sv rtl/coquad_trim.sv) || exit 1

yosys -q -l "$run/netlist.log" -p "read_slang rtl/coquad_trim.sv; synth -top coquad_trim; write_verilog -noattr $run/coquad_trim_netlist.v" >/dev/null 2>&1 ||
    stop "yosys failed, see $run/netlist.log"
cells=$(yosys-config --datdir)/simcells.v
reset_netlist=$(simulate reset_netlist rtl/coquad_trim_reset_tb.sv "$run/coquad_trim_netlist.v" "$cells") || exit 1

echo "trim bench $bench, reset test $reset_rtl on the RTL and $reset_netlist on the netlist" >&2
echo "failures = $((bench + reset_rtl + reset_netlist))"
