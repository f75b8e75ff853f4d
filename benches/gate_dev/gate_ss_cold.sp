* es_clkgate and es_outbuf, shortest output phase at 5.5 GHz, ss 0.665 V -40 C
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.param vdd=0.665 rfac=1.2 cfac=1.2
.param tck={1/5.5g} td_en=0 en_step={tck/16}
.temp -40
* Shunt every node by 100 GOhm: here no operating point is found for the kit buffer with its input low (its
* leakage leaves nodes nearly floating); 7 pA a node does not move any edge. At ff 125 C the same option stalls
* the time step, so only this deck sets it.
.option rshunt=1e11
.include benches/gate_dev/gate_bench.inc
.end
