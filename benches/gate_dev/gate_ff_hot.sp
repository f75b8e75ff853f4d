* es_clkgate and es_outbuf, shortest output phase at 5.5 GHz, ff 0.735 V 125 C
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.param vdd=0.735 rfac=0.8 cfac=0.8
.param tck={1/5.5g} td_en=0 en_step={tck/16}
.temp 125
.include benches/gate_dev/gate_bench.inc
.end
