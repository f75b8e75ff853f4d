# Characterisation: bench exits without a message after every run passed

**Symptom.** The model bench at tt (`signoff sim signoff/euphony.toml model --corner tt`) ended with exit code 1
right after band 0, the last of its 20 runs, and printed no error.

**Cause.** The job pool listed the failed jobs with a shell loop over `*.failed`. With no failed job the loop's
last test returned 1, and under `set -o pipefail` and `set -e` that ended the script.

**Fix.** The pool lists the failure marks with `find`, which succeeds on an empty list.

**Shown by.** The next model bench run at tt went on to write its parameter file and run the model.
