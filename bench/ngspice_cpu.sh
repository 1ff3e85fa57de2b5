#!/bin/sh
# Run from a deck's .control by `shell`: prints the CPU minutes of the ngspice above it.
# ngspice's own control language cannot read its CPU time into a vector, and its rusage
# prints seconds under names that signoff would not take as a figure.
pid=$PPID
while [ "${pid:-0}" -gt 1 ]; do
    if [ "$(cat /proc/"$pid"/comm 2>/dev/null)" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" \
            '{ printf "cpu_minutes = %.4f\n", ($14 + $15 + $16 + $17) / tick / 60 }' /proc/"$pid"/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/"$pid"/stat 2>/dev/null)
done
echo "ngspice_cpu: no ngspice process above $$" >&2
exit 1
