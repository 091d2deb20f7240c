#!/bin/sh
set -u
set -f

if [ $# -ne 2 ]; then
    echo "usage: sh cells/netlist.sh CELL OUTDIR" >&2
    exit 2
fi
cell=$1
outdir=$2

# PORT ORDER
case $cell in
    cg_stage)   ports="vdd vss rfin outp fb vb_cg vb_tail" ;;
    cs_stage)   ports="vdd vss rfin csd outn vb_cs vb_cas" ;;
    bias_gen)   ports="vdd vss ibias vb_tail vb_cg vb_cs vb_cas" ;;
    mixer_quad) ports="rfp rfn lop lon bbp bbn bbcm vss" ;;
    *)
        echo "netlist.sh: unknown cell '$cell'" >&2
        exit 2
        ;;
esac

# ENVIRONMENT
cells=$(cd "$(dirname "$0")" && pwd) || exit 1
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
rcfile=$cells/xschemrc

mkdir -p "$HOME/.xschem" "$outdir" || exit 1
outdir=$(cd "$outdir" && pwd) || exit 1
netlist=$outdir/$cell.spice
work=$outdir/.$cell.$$
rm -f "$netlist"
trap 'rm -rf "$work"' 0
trap 'exit 1' HUP INT TERM
mkdir "$work" || exit 1

# NETLIST
# top_is_subckt makes the top level a real .subckt, with the ports in the
# pin order of CELL.sym. The xschem log is shown only when the run fails.
xschem -n -s -q -x -r --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$work" -N "$cell.spice" "$cells/$cell.sch" \
    </dev/null >"$work/xschem.log" 2>&1
status=$?
if [ $status -ne 0 ] || [ ! -s "$work/$cell.spice" ]; then
    cat "$work/xschem.log" >&2
    echo "netlist.sh: xschem failed on $cell (exit $status)" >&2
    exit 1
fi

# CHECKS
set -- $(awk '/^\.subckt /{ print; exit }' "$work/$cell.spice")
if [ "$*" != ".subckt $cell $ports" ]; then
    echo "netlist.sh: expected '.subckt $cell $ports'" >&2
    echo "netlist.sh: got '$*'" >&2
    exit 1
fi

stray=$(awk '
    /^[ \t]*(\*|$)/ { next }
    tolower($1) == ".subckt" { depth++; next }
    tolower($1) == ".ends" { depth--; next }
    tolower($1) ~ /^\.(inc|include|lib|end)$/ || depth == 0 { print "  " $0 }
' "$work/$cell.spice")
if [ -n "$stray" ]; then
    echo "netlist.sh: $cell.spice must hold the subckt only, found:" >&2
    echo "$stray" >&2
    exit 1
fi

mv "$work/$cell.spice" "$netlist" || exit 1
