* es_clkgate and es_outbuf, shortest output phase at 5.5 GHz, ss 0.665 V 125 C
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.param vdd=0.665 rfac=1.2 cfac=1.2
.param tck={1/5.5g} td_en=0 en_step={tck/16}
.temp 125
.include benches/gate_dev/gate_bench.inc
.end
