#!/bin/bash
# each bad input ends with its exit status, a message naming file, line and field or the rules of a cycle, and no output
anstick=$1
root=$2
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
failures=0

# expect STATUS NAME FILE RULES PATTERN...
expect() {
    local want=$1 name=$2 file=$3 table=$4
    shift 4
    echo stale > "$out/$name.mag"
    "$anstick" compact "$file" --rules "$table" --mag "$out/$name.mag" --json "$out/$name.json" 2> "$out/$name.err"
    local status=$?
    if [ "$status" -ne "$want" ]; then
        echo "FAIL $name: exit status $status, not $want"
        failures=$((failures + 1))
        return
    fi
    for pattern in "$@"; do
        if ! grep -q -- "$pattern" "$out/$name.err"; then
            echo "FAIL $name: message '$(cat "$out/$name.err")' lacks '$pattern'"
            failures=$((failures + 1))
            return
        fi
    done
    if [ -e "$out/$name.mag" ] || [ -e "$out/$name.json" ]; then
        echo "FAIL $name: output left behind"
        failures=$((failures + 1))
        return
    fi
    echo "pass $name"
}

rules=$root/rules/sky130.rules
cases=$root/tests/cases
expect 1 garbled "$cases/garbled_line.stk" "$rules" "garbled_line.stk:4: field 'w'"
expect 1 unknown "$cases/unknown_field.stk" "$rules" "unknown_field.stk:3: field 'depth'"
expect 1 missing "$cases/no_such_cell.stk" "$rules" "no_such_cell.stk:0: field 'file'"
expect 1 open "$cases/open_net.stk" "$rules" "open_net.stk:10: field 'net': open: net n1"
expect 1 no_rules "$cases/site_round.stk" "$root/rules/nokit.rules" "nokit.rules:0: field 'file'"
expect 2 infeasible "$cases/li_spacing_under.stk" "$rules" "m1.2"
expect 2 wire_order "$cases/wire_order_above.stk" "$rules" "positive cycle in G_y" "li1 drawn order" "pin height" \
    "NPC band"
expect 2 fingers4 "$cases/fingers4.stk" "$rules" "no choice of corners is feasible" \
    "the last choice tried closes a positive cycle" "dual  poly.2"

# a stop at the node limit is no result
if "$anstick" solve "$cases/unequal_first.inst" --node-limit 1 --json "$out/limit.json" 2> "$out/limit.err"; then
    echo "FAIL limit: exit status 0"
    failures=$((failures + 1))
elif ! grep -q "not proven" "$out/limit.err" || [ -e "$out/limit.json" ]; then
    echo "FAIL limit: '$(cat "$out/limit.err")'"
    failures=$((failures + 1))
else
    echo "pass limit"
fi

if [ "$failures" -ne 0 ]; then
    echo "$failures command-line cases failed"
    exit 1
fi
