#!/bin/bash
# timed.sh NAME COMMAND...: runs the command and adds its minutes to build/minutes.tsv
name=$1
shift
mkdir -p build
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)
awk -v name="$name" -v start="$start" -v end="$end" -v status="$status" \
    'BEGIN { printf "%s\t%.2f\t%d\n", name, (end - start) / 60, status }' >> build/minutes.tsv
exit $status
