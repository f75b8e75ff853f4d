* es_clkgate and es_outbuf, supply power at 5.0 GHz with the gate open and closed, tt 0.70 V 25 C
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/wires_x1.sp
.include build/kit/asap7_L.sp
.include circuits/es_clkgate.sp
.include circuits/es_outbuf.sp
.param vdd=0.7 rfac=1 cfac=1
.param tck=200p
.temp 25

* supplies, DUT apart from the stimulus cells
Vdd vdd 0 {vdd}
Vdut vddd 0 {vdd}
Vss vss 0 0

* clock through kit inverters
Vck ckin 0 PULSE(0 {vdd} 100p 15p 15p {tck/2-15p} {tck})
Xci1 vss vdd ckin ck1 INVx2_ASAP7_75t_L
Xci2 vss vdd ck1 ck INVx4_ASAP7_75t_L
Cck ck vss {3f*wire}

* enable through the kit buffer, closed for the first 20 cycles, open after
Ven enin 0 PWL(0 0 {20*tck} 0 {20*tck+20p} {vdd})
Xeb vss vdd enin en BUFx2_ASAP7_75t_L
Cen en vss {2f*wire}

* gate, buffer, spine load
Xg ck en ckg vddd vss es_clkgate
Cckg ckg vss {0.15f*wire}
Xo ckg out vddd vss es_outbuf
Cspine out vss 30f
Cwire out vss {10f*wire}

.option method=trap
.tran 0.5p {45*tck} 0 0.5p
.csparam tck={tck}
.csparam vsup={vdd}
.control
run
let t5 = 5*tck
let t20 = 20*tck
let t25 = 25*tck
let t45 = 45*tck
meas tran i_closed avg i(Vdut) from=$&t5 to=$&t20
meas tran i_open avg i(Vdut) from=$&t25 to=$&t45
let tend = time[length(time)-1]
if tend lt t45 - 1e-12
  echo "error: run stopped at $&tend"
  quit 1
end
let power_open_mw = -i_open*vsup*1e3
let power_closed_mw = -i_closed*vsup*1e3
echo "power_open_mw = $&power_open_mw"
echo "power_closed_mw = $&power_closed_mw"
.endc
.end
