#!/usr/bin/env bash
# Jobs of a bench side by side
set -euo pipefail
slots=${1:?usage: pool.sh N SCRIPT WORK JOB... (runs bash SCRIPT WORK JOB, N at a time)}
script=${2:?usage: pool.sh N SCRIPT WORK JOB...}
work=${3:?usage: pool.sh N SCRIPT WORK JOB...}
shift 3
rm -f "$work"/*.failed

# Mark a failed job and go on, so that one run's failure does not hide another's
printf '%s\n' "$@" | xargs -P "$slots" -I{} bash -c \
  'bash "$1" "$2" "$3" || : > "$2/$3.failed"' _ "$script" "$work" {}
failed=$(cd "$work" && find . -maxdepth 1 -name '*.failed' | sed 's|^\./||; s|\.failed$||' | sort | tr '\n' ' ')
if [ -n "$failed" ]; then
  echo "pool: FAILED: $failed" >&2
  exit 1
fi
