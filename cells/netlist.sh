#!/bin/sh
# ------------------------------------------------------------------------------
# netlist.sh  xschem netlists of the leaf cells
# ------------------------------------------------------------------------------

set -u

cells="gwarm_bitcell gwarm_sense gwarm_colio gwarm_colctl
gwarm_rowdec gwarm_rowdec_and2 gwarm_rowdec_row
gwarm_pulsegen gwarm_pulsegen_delay gwarm_pulsegen_mux"

# ==============================================================================
# Set-up
# ==============================================================================

: "${PDK_ROOT:?is not set}"
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
top=$(pwd)
out=$top/build/xschem

if [ ! -f "$rcfile" ] || [ ! -f "$top/cells/netlist.sh" ]; then
    echo "netlist.sh: run from the repository top with the PDK installed" >&2
    exit 1
fi
if ! command -v xschem >/dev/null; then
    echo "netlist.sh: xschem not found" >&2
    exit 1
fi

# xschem will not start without its user folder
mkdir -p "$HOME/.xschem" "$out" || exit 1

# ==============================================================================
# Netlists
# ==============================================================================

# The cells folder is appended to the library path because xschem does not
# look for the sub-block symbols beside the schematic. The schematic is given by
# its absolute path, since a bare name is looked up in the library path too.
status=0
for cell in $cells; do
    netlist=$out/$cell.spice
    log=$out/$cell.log
    rm -f "$netlist"

    xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$top/cells" \
        -o "$out" "$top/cells/$cell.sch" >"$log" 2>&1
    rc=$?

    if [ $rc -ne 0 ]; then
        echo "netlist.sh: $cell: xschem exit $rc" >&2
        cat "$log" >&2
        status=1
    fi
    if [ ! -s "$netlist" ] || ! grep -q "^\.subckt $cell " "$netlist"; then
        echo "netlist.sh: $cell: netlist missing, empty or not a subcircuit" >&2
        status=1
    elif grep -i "error\|missing\|not found" "$log" "$netlist" >&2; then
        echo "netlist.sh: $cell: xschem reported an error" >&2
        status=1
    else
        echo "$cell  build/xschem/$cell.spice"
    fi
done
exit $status
