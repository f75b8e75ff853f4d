# CPU time of a bench's runs
# Sourced by a bench script that defines number() (es_steps, figure only).

# CPU seconds, user and system, from the children's line of 'times' (run in the bench's shell, not a subshell)
cpu_seconds() { # cpu_seconds FILE
  local fields
  fields=$(tail -1 "$1" | sed 's/m/ /g; s/s//g')
  set -- $fields
  number sum c "$(number product u "$1" 60)" "$2" "$(number product s "$3" 60)" "$4"
}
