#!/bin/sh
# chctl in the kit's standard cells, as a SPICE subcircuit for the chain's decks
set -eu

out=${1:?usage: sh rtl/netlist.sh OUT.spice}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
lib=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
cells=$kit/spice/sky130_fd_sc_hd.spice

for tool in yosys python3; do
    command -v "$tool" >/dev/null || { echo "netlist.sh: $tool is not on PATH" >&2; exit 1; }
done
for file in "$lib" "$cells"; do
    [ -f "$file" ] || { echo "netlist.sh: $file is missing" >&2; exit 1; }
done

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp
work=$(mktemp -d /tmp/chctl_netlist.XXXXXX)
trap 'rm -rf "$work"' EXIT

# synthesis as in flow/chctl.mk: flat, -noabc in synth, the platform's unused
# cells kept out, constants from tie cells and pass-throughs buffered
dont_use="-dont_use *probe* -dont_use *lpflow*"
yosys -q -l "$work/yosys.log" -p "
    read_liberty -lib $lib
    read_verilog -sv $root/rtl/chctl.sv
    hierarchy -check -top chctl
    synth -flatten -top chctl -noabc
    opt -purge
    dfflibmap -liberty $lib $dont_use
    opt
    setundef -zero
    abc -liberty $lib $dont_use
    splitnets
    opt_clean -purge
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    insbuf -buf sky130_fd_sc_hd__buf_4 A X
    check -assert -mapped
    write_json $work/chctl.json
" > /dev/null 2>&1 || { tail -n 20 "$work/yosys.log" >&2; echo "netlist.sh: synthesis failed" >&2; exit 1; }

mkdir -p "$(dirname "$out")"
PYTHONPATH=$root python3 -m meas.netlist "$work/chctl.json" "$cells" "$out" \
    --ports "vdd vss rst_n gain_d gain_clk gain_load trig hit_clr gain_q g0 g1 g2 g3 hit"
