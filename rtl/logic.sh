#!/bin/sh
# chctl's Icarus benches, compiled from source; run from the project's root
set -u

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "logic.sh: $tool is not on PATH" >&2; exit 1; }
done

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/chctl.XXXXXX")
trap 'rm -rf "$work"' EXIT
status=0

# each bench prints one figure line
for bench in chctl_tb:failures chctl_reset_tb:unknown_after_reset; do
    name=${bench%%:*}
    figure=${bench#*:}
    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "$root/rtl/chctl.sv" "$root/rtl/$name.sv"; then
        echo "logic.sh: $name does not compile" >&2
        status=1
        continue
    fi
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
    line=$(grep -E "^$figure = [0-9]+\$" "$work/$name.log")
    if [ -z "$line" ]; then
        cat "$work/$name.log" >&2
        echo "logic.sh: $name printed no $figure line" >&2
        status=1
        continue
    fi
    grep -E "^(FAIL|UNKNOWN) " "$work/$name.log" | head -n 20 >&2
    echo "$line"
done

exit $status
