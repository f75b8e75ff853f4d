* Gate and output buffer under enable and disable at 16 phases of ck (shared body of the gate_*.sp decks)
* en is a pulse whose period is 24 ck periods plus en_step (1/16 of a period), so each of 16 enables and disables
* lands en_step later in the ck cycle than the one before. Run from the project root.
.include circuits/wires_x1.sp
.include build/kit/asap7_L.sp
.include circuits/es_clkgate.sp
.include circuits/es_outbuf.sp

* supplies, DUT apart from the stimulus cells
Vdd vdd 0 {vdd}
Vdut vddd 0 {vdd}
Vss vss 0 0

* clock through kit inverters
Vck ckin 0 PULSE(0 {vdd} 100p 15p 15p {tck/2-15p} {tck})
Xci1 vss vdd ckin ck1 INVx2_ASAP7_75t_L
Xci2 vss vdd ck1 ck INVx4_ASAP7_75t_L
Cck ck vss {3f*wire}

* enable through the kit buffer
Ven enin 0 PULSE(0 {vdd} {4*tck+td_en} 20p 20p {12*tck-20p} {24*tck+en_step})
Xeb vss vdd enin en BUFx2_ASAP7_75t_L
Cen en vss {2f*wire}

* gate, buffer, spine load
Xg ck en ckg vddd vss es_clkgate
Cckg ckg vss {0.15f*wire}
Xo ckg out vddd vss es_outbuf
Cspine out vss 30f
Cwire out vss {10f*wire}

.option method=trap
.tran 1p {4*tck+16*(24*tck+en_step)} 0 1p

.csparam tck={tck}
.csparam tstop={4*tck+16*(24*tck+en_step)}
.csparam vh={vdd/2}
.control
run
let tmeas = 2*tck

* reached the stop time
let tend = time[length(time)-1]
if tend lt tstop - 1e-12
  echo "error: run stopped at $&tend"
  quit 1
end

* count out crossings after tmeas, out must start low
let hi = (v(out) gt vh) * (time gt tmeas)
let n = length(hi)
let dh = hi[1,n-1] - hi[0,n-2]
let ncross = mean(abs(dh))*(n-1)
let ncross = floor(ncross + 0.5)
echo "crossings = $&ncross"
if ncross lt 2
  echo "error: out does not toggle"
  quit 1
end
meas tran vstart find v(out) at=$&tmeas
if vstart gt vh
  echo "error: out high at the start of the check"
  quit 1
end

* every phase between successive crossings, odd crossings rise
let k = 1
let tprev = 0
let minhi = 1
let minlo = 1
let thi = 0
let tlo = 0
while k le ncross
  meas tran tc when v(out)=$&vh cross=$&k td=$&tmeas
  if k gt 1
    if tc le tprev
      echo "error: crossing $&k out of order"
      quit 1
    end
    let w = tc - tprev
    if k - 2*floor(k/2) eq 0
      if w lt minhi
        let minhi = w
        let thi = tprev
      end
    else
      if w lt minlo
        let minlo = w
        let tlo = tprev
      end
    end
  end
  let tprev = tc
  let k = k + 1
end
let minhi_ps = minhi*1e12
let minlo_ps = minlo*1e12
let min_phase_ps = minhi_ps
if minlo_ps lt min_phase_ps
  let min_phase_ps = minlo_ps
end
let pulses = ncross/2
echo "pulses = $&pulses"
let thi_ns = thi*1e9
let tlo_ns = tlo*1e9
echo "min_high_ps = $&minhi_ps at $&thi_ns ns"
echo "min_low_ps = $&minlo_ps at $&tlo_ns ns"
echo "min_phase_ps = $&min_phase_ps"
.endc
