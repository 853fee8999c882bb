#!/bin/sh
# cpu seconds of the ngspice run that calls this from its control block

# find the calling ngspice above the shells that system() starts
pid=$$
while [ "$pid" -gt 1 ]; do
    pid=$(awk '{print $4}' "/proc/$pid/stat")
    [ "$(cat "/proc/$pid/comm")" = ngspice ] && break
done
if [ "$pid" -le 1 ]; then
    echo "error: no ngspice above this shell" >&2
    exit 1
fi

# add user and system time, in clock ticks
awk -v hz="$(getconf CLK_TCK)" '{printf "cpu_seconds = %.1f\n", ($14 + $15) / hz}' "/proc/$pid/stat"
