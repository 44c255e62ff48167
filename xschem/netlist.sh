#!/bin/bash
# Writes the driver's netlist, FOLDER/txdriver.spice (build/driver by default),
# from xschem/txdriver.sch
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$here/setup.sh"

folder=${1:-$here/../build/driver}
mkdir -p "$folder" || fail "cannot make $folder"
folder=$(cd "$folder" && pwd)
netlist=$folder/txdriver.spice
rm -f "$netlist"

# xschem writes into a scratch folder, and the netlist is moved in place only
# once it has passed the checks below, so a failed run leaves no netlist.
work=$(mktemp -d "$folder/.netlist.XXXXXX")
scratch+=("$work")
log=$(run_xschem -n -s --tcl "set top_is_subckt 1" -o "$work" --netlist_filename txdriver.spice "$schematic" 2>&1) \
    || fail "xschem failed on $schematic: $log"
written=$work/txdriver.spice
[ -s "$written" ] || fail "xschem wrote no netlist of $schematic${log:+: $log}"

# A symbol that xschem cannot find becomes a comment in the netlist.
if grep -q "IS MISSING" "$written"; then
    fail "symbols not found in $schematic: $(grep "IS MISSING" "$written" | tr -s ' *' ' ')"
fi
grep -qx ".subckt txdriver in out en vdd vss" "$written" \
    || fail "no '.subckt txdriver in out en vdd vss' in the netlist of $schematic"
grep -qx ".ends" "$written" || fail "no .ends in the netlist of $schematic"

# sizes on every device, as the kit's symbols write them
problems=$(awk '
    function check(line,    name, kind) {
        if (line !~ /^X/) return
        name = line; sub(/ .*/, "", name)
        if (line ~ / sky130_fd_pr__[np]fet_01v8 /) kind = "fet"
        else if (line ~ / sky130_fd_pr__res_high_po_0p69 /) kind = "res"
        else if (line ~ / sky130_fd_pr__cap_mim_m3_1 /) kind = "cap"
        else { print name ": not a device of the kit symbols"; return }
        if (line !~ / L=[0-9.]+( |$)/) print name ": no L"
        if (kind != "res" && line !~ / W=[0-9.]+( |$)/) print name ": no W"
        if (kind == "fet" && line !~ / nf=[0-9]+( |$)/) print name ": no nf"
    }
    /^\+/ { joined = joined " " substr($0, 2); next }
    { check(joined); joined = $0 }
    END { check(joined) }
' "$written")
[ -z "$problems" ] || fail "netlist of $schematic: $(echo $problems)"

mv "$written" "$netlist"
echo "netlist: $netlist"
