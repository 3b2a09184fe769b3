#!/usr/bin/env bash
# Schematic to SPICE netlist

set -euo pipefail

fail() {
    echo "netlist: $*" >&2
    exit 1
}

if [ $# -ne 2 ]; then
    echo "usage: scripts/netlist.sh KIT CELL" >&2
    exit 2
fi

kit=$1
cell=$2

# work from the project root
cd "$(dirname "$0")/.."

# check inputs
block_dir=blocks/puf/$kit
schematic=$block_dir/$cell.sch
[ -d "$block_dir" ] || fail "no schematics for kit '$kit' ($block_dir not found)"
[ -f "$schematic" ] || fail "schematic $schematic not found"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

case $kit in
    sky130)
        rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
        ;;
    *)
        fail "kit '$kit' has no xschem setup in this script"
        ;;
esac
[ -f "$rcfile" ] || fail "kit xschemrc $rcfile not found"

# prepare folders
mkdir -p "$HOME/.xschem"
out_dir=build/$kit/netlist
mkdir -p "$out_dir"
netlist=$out_dir/$cell.spice
rm -f "$netlist"

# run xschem
# The kit xschemrc resets XSCHEM_LIBRARY_PATH, so the block folder is appended
# through --tcl, which xschem evaluates after the rc file.
echo "netlist: $schematic -> $netlist"
library_dir=$(cd "$block_dir" && pwd)
log=$out_dir/$cell.log
if ! xschem -n -s -q -x \
        --rcfile "$rcfile" \
        --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$library_dir" \
        -o "$out_dir" \
        "$schematic" >"$log" 2>&1; then
    cat "$log" >&2
    fail "xschem failed on $schematic"
fi

# check result
[ -s "$netlist" ] || { cat "$log" >&2; fail "xschem wrote no $netlist"; }
grep -q "^\.subckt $cell " "$netlist" || fail "$netlist lacks '.subckt $cell'"
grep -q '^\.ends' "$netlist" || fail "$netlist lacks '.ends'"

# xschem still exits 0 when a symbol cannot be found and only marks the instance in the netlist
if grep -q 'IS MISSING' "$netlist"; then
    grep 'IS MISSING' "$netlist" >&2
    fail "$schematic uses symbols that xschem could not find"
fi
if grep -qi 'error\|not found\|missing' "$log"; then
    cat "$log" >&2
    fail "xschem reported problems on $schematic"
fi

echo "netlist: wrote $netlist"
