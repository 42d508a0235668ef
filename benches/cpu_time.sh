#!/bin/sh
# CPU time of the ngspice that runs this script through its shell command, printed as a figure

pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat "/proc/$pid/comm" 2>/dev/null)" != "${CPU_TIME_PROCESS:-ngspice}" ]; do
  pid=$(awk '{print $4}' "/proc/$pid/stat" 2>/dev/null) || exit 1
  [ -n "$pid" ] || exit 1
done
[ "$pid" -gt 1 ] || { echo "error: no ${CPU_TIME_PROCESS:-ngspice} above this shell" >&2; exit 1; }

# utime and stime, fields 14 and 15, in clock ticks; the leading newline ends any progress line
awk -v hz="$(getconf CLK_TCK)" '{printf "\ncpu_s = %.2f\n", ($14 + $15) / hz}' "/proc/$pid/stat"
