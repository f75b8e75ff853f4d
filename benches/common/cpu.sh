# CPU time of a bench's runs
# Sourced by a bench script. cpu_seconds reads a file that the shell builtin 'times' wrote; cpu_report prints the
# bench's CPU time so far against its allocation. Both must run in the bench's own shell, not a subshell, since
# 'times' counts that shell's finished children.

cpu_steps=$(pwd)/build/bin/es_steps

# CPU seconds, user and system, from the children's line of 'times'
cpu_seconds() { # cpu_seconds FILE
  local fields
  fields=$(tail -1 "$1" | sed 's/m/ /g; s/s//g')
  set -- $fields
  [ $# -eq 4 ] || { echo "error: cpu_seconds: '$(tail -1 "$1")' is not a line of 'times'" >&2; return 1; }
  "$cpu_steps" sum c "$("$cpu_steps" product u "$1" 60 | sed 's/^u = //')" "$2" \
    "$("$cpu_steps" product s "$3" 60 | sed 's/^s = //')" "$4" | sed 's/^c = //'
}

# Print cpu_s, and cpu_allocation_s from ES_CPU_ALLOCATION_S, which each bench's command in signoff/euphony.toml
# sets; both again on stderr: cpu_report BENCH
cpu_report() {
  local file cpu allocation=${ES_CPU_ALLOCATION_S:-}
  file=$(mktemp)
  times > "$file"
  cpu=$(cpu_seconds "$file")
  rm -f -- "$file"
  [ -n "$cpu" ] || { echo "error: $1: no CPU time" >&2; return 1; }
  echo "cpu_s = $cpu"
  if [ -z "$allocation" ]; then
    echo "$1: $cpu CPU-s; no allocation given outside the sign-off" >&2
    return 0
  fi
  [[ $allocation =~ ^[0-9]+$ ]] ||
    { echo "error: $1: allocation '$allocation' is not a whole number of CPU-s" >&2; return 1; }
  echo "cpu_allocation_s = $allocation"
  echo "$1: $cpu CPU-s against an allocation of $allocation CPU-s" >&2
}
