#!/bin/sh
set -eu
make clean >/dev/null
mkdir -p build
echo "# written by benches/budget/two_core.sh on $(git rev-parse --short HEAD), taskset -c 0,1 make -j2 STEP"
total=0
for step in views check unit signoff; do
    start=$(date +%s)
    taskset -c 0,1 make -j2 "$step" >"build/two_core.$step.out" 2>&1
    seconds=$(( $(date +%s) - start ))
    total=$(( total + seconds ))
    echo "$step $seconds"
done
echo "# make test $total s"
echo 'package require omdcvs; source benches/budget/budget.tcl; dict for {check seconds} [budget::check_seconds build/signoff/omdcvs/report.json] {puts "$check $seconds"}' \
    | TCLLIBPATH=tcl tclsh
