#!/bin/sh
# ==============================================================================
# cpu.sh : CPU time of the ngspice run that calls it
# ==============================================================================

# ngspice runs a shell line through sh -c, so the run is the nearest ngspice
# among this script's ancestors
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{ print $4 }' "/proc/$pid/stat")
  [ "$(cat "/proc/$pid/comm")" = ngspice ] && break
done
if [ "$pid" -le 1 ]; then
  echo "cpu: no ngspice run above this script" >&2
  exit 1
fi
awk -v tick="$(getconf CLK_TCK)" \
  '{ printf "cpu: %.1f s of ngspice, user and system\n", ($14 + $15) / tick }' "/proc/$pid/stat"
