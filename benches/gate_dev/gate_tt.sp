* es_clkgate and es_outbuf, shortest output phase at 5.5 GHz, tt 0.70 V 25 C
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rfac=1 cfac=1
.param tck={1/5.5g} td_en=0 en_step={tck/16}
.temp 25
.include benches/gate_dev/gate_bench.inc
.end
