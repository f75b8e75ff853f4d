* cx
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp -40
.param vdd=0.7x
.param rfac=1.2
.param cfac=1.2
