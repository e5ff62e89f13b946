#!/bin/sh
# ngspice CPU time

# find the ngspice process above this shell and print its user and system time
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/"$pid"/comm)" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "\ncpu_s = %.2f\n", ($12 + $13) / tick }' /proc/"$pid"/stat
        exit 0
    fi
    pid=$(awk '{ sub(/^.*\) /, ""); print $2 }' /proc/"$pid"/stat)
done
echo "ngspice_cpu: no ngspice process above $$" >&2
exit 1
