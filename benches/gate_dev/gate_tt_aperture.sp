* es_clkgate and es_outbuf, shortest output phase with en edges in 0.25 ps steps across the flop's sampling window, tt 0.70 V 25 C
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rfac=1 cfac=1
* td_en puts the first enable 10.6 ps and the ninth disable 7.7 ps ahead of the sampling edge of ck at the flop;
* the flop's decision flips within the 4 ps that the 16 steps span, for both edges
.param tck={1/5.5g} td_en=82p en_step=0.25p
.temp 25
.include benches/gate_dev/gate_bench.inc
.end
