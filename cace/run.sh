#!/bin/bash
# Runs CACE on the driver's datasheet
#
#   bash cace/run.sh CACE SOURCE RUNS [CACE options]
#
# CACE is the command from the virtual environment, SOURCE is schematic or rcx,
# and RUNS the folder that gets CACE's run. The run's folder is printed last.
set -euo pipefail

fail() {
    echo "cace: $*" >&2
    exit 1
}

[ $# -ge 3 ] || fail "usage: bash cace/run.sh CACE SOURCE RUNS [CACE options]"
cace=$1
source=$2
runs=$3
shift 3

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
[ -x "$cace" ] || fail "no CACE at $cace (make builds it)"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${PDK:-}" ] || fail "PDK is not set"
case $source in
    schematic|rcx) ;;
    *) fail "netlist source $source is not schematic or rcx" ;;
esac
for tool in xschem ngspice magic; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -f "$root/build/cace/corners/tt.spice" ] || fail "no corner models in build/cace/corners (make builds them)"

# xschem keeps its state in ~/.xschem, and runs without that folder can end
# without a netlist.
if [ -z "${HOME:-}" ]; then
    HOME=$(mktemp -d)
    export HOME
fi
mkdir -p "$HOME/.xschem" || fail "cannot make $HOME/.xschem"

# One parameter at a time, because the kit's xschemrc, which CACE gives every
# testbench, opens a listener on one TCP port.
rm -rf "$runs"
mkdir -p "$runs"
runs=$(cd "$runs" && pwd)
status=0
"$cace" "$root/cace/txdriver.yaml" --source "$source" --run-path "$runs" \
    --parallel-parameters 1 --jobs "$(nproc)" --no-progress-bar "$@" < /dev/null || status=$?

run=$(find "$runs" -mindepth 1 -maxdepth 1 -type d -name 'RUN_*')
[ -n "$run" ] && [ "$(echo "$run" | wc -l)" -eq 1 ] || fail "CACE left no single run in $runs"
case $status in
    0) ;;
    2) fail "CACE finds a row out of its limits on the $source netlist; see $run/summary.md" ;;
    *) fail "CACE stopped with exit $status on the $source netlist; see $run/flow.log" ;;
esac
echo "$run"
