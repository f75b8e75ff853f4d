* MASH d_cosim smoke test: mean modulus at N = 20 and N = 19.5
* fdiv from a PULSE through adc_bridge into es_mash_cosim (Icarus), p back through dac_bridge.
* Run from the project root after `make cosim`; it prints name = number lines.

.param vdd=0.7
.param tper=4n

* fdiv at 250 MHz, rising at 2 ns + k x 4 ns
Vclk clk 0 PULSE(0 {vdd} 2n 20p 20p {tper/2-20p} {tper})

* reset at start and again while the inputs change at 299 ns
Vrst rst 0 PWL(0 {vdd} 11n {vdd} 11.02n 0 299n 0 299.02n {vdd} 303n {vdd} 303.02n 0)

* nint 20 (10100) then 19 (10011); nfrac 0 then 2^23
Vhi hi 0 {vdd}
Vn2 n2 0 PWL(0 {vdd} 299n {vdd} 299.02n 0)
Vn10 n10 0 PWL(0 0 299n 0 299.02n {vdd})
Vf23 f23 0 PWL(0 0 299n 0 299.02n {vdd})

* analog to digital
Aadc [rst clk hi n2 n10 f23 0] [drst dclk dhi dn2 dn10 df23 dlo] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* MASH: in[30:0] = {rst, fdiv, nint[4:0], nfrac[23:0]}, first node = in[30]; out[4:0] = p
Amash [drst dclk dhi dlo dn2 dn10 dn10
+ df23 dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo]
+ [dp4 dp3 dp2 dp1 dp0] mash
.model mash d_cosim(simulation="ivlng" sim_args=["build/cosim/es_mash_cosim.vvp"] delay=10p)

* digital to analog
Adac [dp4 dp3 dp2 dp1 dp0] [p4 p3 p2 p1 p0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* modulus as a voltage, 1 V a count
Bmod pmod 0 V=(16*v(p4)+8*v(p3)+4*v(p2)+2*v(p1)+v(p0))/{vdd}

.option method=trap

* One transient only: the Icarus image of d_cosim cannot be restarted in the same process.
.control
tran 2p 600n 0 2p
* measure 64 cycles each, from mid-cycle to mid-cycle
meas tran p_mean_int AVG v(pmod) from=40n to=296n
meas tran p_min_int MIN v(pmod) from=40n to=296n
meas tran p_max_int MAX v(pmod) from=40n to=296n
meas tran p_mean_frac AVG v(pmod) from=340n to=596n
meas tran p_min_frac MIN v(pmod) from=340n to=596n
meas tran p_max_frac MAX v(pmod) from=340n to=596n
* measure p after the first fdiv edge that follows reset (20 to 19, p2 falls)
meas tran p_delay TRIG v(clk) VAL=0.35 TD=304n RISE=1 TARG v(p2) VAL=0.35 TD=304n FALL=1
meas tran t_end WHEN v(clk)=0.35 RISE=150
let p_delay_ps = p_delay * 1e12
let t_end_ns = t_end * 1e9
echo "p_mean_int = $&p_mean_int"
echo "p_min_int = $&p_min_int"
echo "p_max_int = $&p_max_int"
echo "p_mean_frac = $&p_mean_frac"
echo "p_min_frac = $&p_min_frac"
echo "p_max_frac = $&p_max_frac"
echo "p_delay_ps = $&p_delay_ps"
echo "t_end_ns = $&t_end_ns"
.endc

.end
