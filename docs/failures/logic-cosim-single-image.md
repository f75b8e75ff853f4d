# MASH d_cosim: one Icarus simulation a process

**Symptom.** In the first version of tests/rtl/cosim_smoke.sp, the transient ran twice under
`ngspice -b`. Once came from the `.tran` line and once from `run` in the `.control` block. The second
run measured p = 0 throughout. A trial deck with two d_cosim instances of the same image stopped
with a segmentation fault after "This VVP simulation has already run and can not be reused".

**Cause.** The Icarus shim (ivlng) runs one libvvp simulation for each ngspice process, and that
simulation can neither be restarted nor shared by a second instance.

**Fix.** The deck has no `.tran` line. Its `.control` block runs exactly one transient and then the
measurements. A deck that needs more logic than the MASH must build it into one cosim wrapper and
one d_cosim instance (or use Verilator for the rest).

**Shown by.** tests/rtl/run_cosim_smoke.sh: one transient, p_mean_int = 20,
p_mean_frac = 19.5.
