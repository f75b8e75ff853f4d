#!/usr/bin/env bash
# Logic bench: es_ctrl's loops closed around the model, and the reset test in Icarus
# Prints failures, cases_passed and reset_unknowns as name = number; exits non-zero when a run crashes.
set -euo pipefail

root=$(pwd)
source "$root/benches/common/cpu.sh"
dir=${SIGNOFF_DIR:-$root/build/logic}
bench=$root/build/bin/es_logic_bench
params=$root/tests/cases/model/tt.params
mkdir -p "$dir"

log() { echo "logic: $*" >&2; }

for file in "$bench" "$params" "$root/tests/rtl/run_ctrl.sh"; do
  [ -f "$file" ] || { echo "error: $file is missing (make all)" >&2; exit 1; }
done

# Run the cases around the model; a failed case is counted, a crash fails the bench
log "cases around the model with $params"
start=$(date +%s)
status=0
"$bench" "$params" > "$dir/cases.txt" || status=$?
log "cases done in $(( $(date +%s) - start )) s"
if [ $status -ne 0 ]; then
  echo "error: es_logic_bench exited with $status" >&2
  exit 1
fi
for name in failures cases_passed; do
  grep -q "^$name = [0-9][0-9]*$" "$dir/cases.txt" || { echo "error: no $name from es_logic_bench" >&2; exit 1; }
done
grep -v '^failures = ' "$dir/cases.txt"
figure() { sed -n "s/^$1 = //p" "$2" | tail -n 1; }
case_failures=$(figure failures "$dir/cases.txt")

# Reset test in Icarus; unknown outputs are a figure, a missing summary is a crash
log "reset test in Icarus"
status=0
bash "$root/tests/rtl/run_ctrl.sh" tb_es_ctrl_reset "$dir/reset" > "$dir/reset.txt" || status=$?
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$dir/reset.txt" | tail -n 1)
if [ -z "$unknowns" ]; then
  echo "error: the reset test gave no reset_unknowns (exit $status)" >&2
  exit 1
fi
reset_failures=$(figure es_ctrl_reset_failures "$dir/reset.txt")
reset_passed=$(figure es_ctrl_reset_cases_passed "$dir/reset.txt")
if [ -z "$reset_failures" ] || [ -z "$reset_passed" ]; then
  echo "error: the reset test gave no summary (exit $status)" >&2
  exit 1
fi
log "reset test: $reset_passed passed, $reset_failures failed, $unknowns unknown output bits"

# Failed checks of both: the cases and the reset test
echo "case_failures = $case_failures"
echo "reset_failures = $reset_failures"
echo "failures = $(( case_failures + reset_failures ))"
echo "reset_unknowns = $unknowns"
cpu_report logic
