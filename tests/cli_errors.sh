#!/bin/bash
# each bad input ends with a non-zero status, a message naming file, line and field, and no output
anstick=$1
root=$2
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
failures=0

expect_error() {
    local name=$1 file=$2 pattern=$3
    shift 3
    echo stale > "$out/$name.mag"
    if "$anstick" compact "$file" --rules "$@" --mag "$out/$name.mag" --json "$out/$name.json" 2> "$out/$name.err"; then
        echo "FAIL $name: exit status 0"
        failures=$((failures + 1))
        return
    fi
    if ! grep -q -- "$pattern" "$out/$name.err"; then
        echo "FAIL $name: message '$(cat "$out/$name.err")' lacks '$pattern'"
        failures=$((failures + 1))
        return
    fi
    if [ -e "$out/$name.mag" ] || [ -e "$out/$name.json" ]; then
        echo "FAIL $name: output left behind"
        failures=$((failures + 1))
        return
    fi
    echo "pass $name"
}

# an infeasible cell ends with status 2 and names the rules of its cycle
expect_infeasible() {
    local name=$1 file=$2
    shift 2
    "$anstick" compact "$file" --rules "$rules" --mag "$out/$name.mag" --json "$out/$name.json" 2> "$out/$name.err"
    local status=$?
    if [ "$status" -ne 2 ]; then
        echo "FAIL $name: exit status $status, not 2"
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
expect_error garbled "$cases/garbled_line.stk" "garbled_line.stk:4: field 'w'" "$rules"
expect_error unknown "$cases/unknown_field.stk" "unknown_field.stk:3: field 'depth'" "$rules"
expect_error missing "$cases/no_such_cell.stk" "no_such_cell.stk:0: field 'file'" "$rules"
expect_error open "$cases/open_net.stk" "open_net.stk:10: field 'net': open: net n1" "$rules"
expect_error no_rules "$cases/site_round.stk" "nokit.rules:0: field 'file'" "$root/rules/nokit.rules"
expect_error infeasible "$cases/li_spacing_under.stk" "li.3" "$rules"
expect_infeasible wire_order "$cases/wire_order_above.stk" "positive cycle in G_y" "li1 drawn order" "pin height" "NPC band"
expect_infeasible fingers4 "$cases/fingers4.stk" "no choice of corners is feasible" "the last choice tried closes a positive cycle" \
    "dual  li.3"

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
