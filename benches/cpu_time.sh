#!/bin/sh
# CPU time of the calling ngspice run

pid=$PPID
while [ "${pid:-1}" -gt 1 ]; do
  if [ "$(ps -o comm= -p "$pid")" = ngspice ]; then
    echo "cpu_s = $(ps -o times= -p "$pid" | tr -d ' ')"
    exit 0
  fi
  pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
echo "cpu_time.sh: no ngspice process above this one" >&2
exit 1
