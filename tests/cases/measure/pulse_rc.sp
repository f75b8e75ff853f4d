* wrdata input for the es_measure tests
* A 1 GHz pulse (edges at 0.11 ns + k ns) drives an RC of 1k and 20f; the supply delivers exactly 0.1 mA.
* Rewrite pulse_rc.txt from this folder with: ngspice -b pulse_rc.sp
Vref ref 0 PULSE(0 0.7 0.1n 20p 20p 0.48n 1n)
R1 ref fb 1k
C1 fb 0 20f
Vdd vdd 0 0.7
Rload vdd 0 7k
.tran 25p 5n 0 25p
.control
set wr_singlescale
set wr_vecnames
run
wrdata pulse_rc.txt v(ref) v(fb) v(vdd) i(vdd)
.endc
.end
