#!/usr/bin/env bash
set -uo pipefail

if (( $# != 3 )); then
    echo "usage: compare_cells.sh OLD.spice NEW.spice CELL" >&2
    exit 2
fi
old=$1 new=$2 cell=$3
setup=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

fail() { echo "$cell: $*"; exit 1; }

[[ -f $setup ]] || fail "no netgen setup at $setup"
command -v netgen >/dev/null || fail "netgen is not installed"
for file in "$old" "$new"; do
    [[ -r $file ]] || fail "cannot read $file"
    grep -Eq "^(\*\*)?\.subckt $cell( |$)" "$file" || fail "no subcircuit $cell in $file"
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

# ports by position, which netgen does not compare
ports() { grep -E "^(\*\*)?\.subckt $cell( |$)" "$1" | head -1 | cut -d' ' -f3-; }
if [[ "$(ports "$old")" == "$(ports "$new")" ]]; then
    echo "$cell: ports in the same order: $(ports "$new")"
else
    echo "$cell: ports differ: '$(ports "$old")' against '$(ports "$new")'"
    status=1
fi

# instance lines, order aside, because the kit's netgen setup ignores cparasitic loads
instances() { grep -Ev '^(\*|\.|\+|$)' "$1" | sed -E 's/[[:space:]]+/ /g; s/ $//' | sort; }
instances "$old" > "$work/old.lines"
instances "$new" > "$work/new.lines"
count=$(wc -l < "$work/new.lines")
if [[ ! -s $work/old.lines ]]; then
    echo "$cell: no instance lines in $old"
    status=1
elif diff "$work/old.lines" "$work/new.lines" > "$work/lines.diff"; then
    echo "$cell: $count instance lines identical"
else
    echo "$cell: instance lines differ:"
    sed 's/^/    /' "$work/lines.diff"
    status=1
fi

# netgen on uncommented copies
for side in old new; do
    file=$old
    [[ $side == new ]] && file=$new
    sed -E 's/^\*\*\.(subckt|ends)/.\1/' "$file" > "$work/$side.spice"
done
(cd "$work" && netgen -batch lvs "old.spice $cell" "new.spice $cell" "$setup" report.txt > netgen.log 2>&1)
if [[ ! -s $work/report.txt ]]; then
    echo "$cell: netgen wrote no report"
    tail -5 "$work/netgen.log"
    exit 1
fi
grep -E '^Circuit 1 contains [0-9]+ (devices|nets)' "$work/netgen.log" | sed -E "s/[[:space:]]+/ /g; s/^/$cell: netgen: /"
result=$(awk '/^Final result:/ { found = 1; sub(/^Final result: */, ""); if ($0 != "") print; next }
    found && /^(\.|[[:space:]]*|The following.*)$/ { exit }
    found { print }' "$work/report.txt" | paste -sd' ')
echo "$cell: netgen: ${result:-no final result}"
[[ $result == "Circuits match uniquely." ]] || status=1

if (( status == 0 )); then
    echo "$cell: match"
else
    echo "$cell: MISMATCH"
fi
exit $status
