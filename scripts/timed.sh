#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# timed.sh     runs one stage and records its CPU minutes
# ---------------------------------------------------------------------------

# The CPU of a stage is the user and system time of every process that it started and reaped,
# which /proc gives this shell's children once the command has ended. A stage that ends with
# an error keeps its line and its exit status.

set -uo pipefail

if [ $# -lt 3 ]; then
  echo "timed.sh: usage: timed.sh LOG NAME COMMAND..." >&2
  exit 2
fi
log=$1
name=$2
shift 2

start=$SECONDS
"$@"
status=$?

# Fields 16 and 17 of /proc/PID/stat: cutime and cstime, in clock ticks
read -r -a fields < "/proc/$$/stat"
ticks=$(getconf CLK_TCK)
cpu=$(( fields[15] + fields[16] ))
line=$(awk -v name="$name" -v cpu="$cpu" -v ticks="$ticks" -v wall=$(( SECONDS - start )) \
           -v status="$status" \
  'BEGIN { printf "%-34s %8.2f CPU min %8.2f wall min   exit %d", name, cpu / ticks / 60, wall / 60, status }')
echo "$line" >> "$log"
echo "stage: $line"
exit $status
