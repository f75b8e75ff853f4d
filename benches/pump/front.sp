* Pump bench front end
.subckt pump_front refi fbi rsti t0i t1i t2i vctrl vdd

* clocks and controls through kit buffers
* Every instance of a subcircuit shares its mismatch draws, so fb goes through a copy of the kit buffer (BUFx2_fb,
* made by es_char mismatch) to get draws of its own against the ref buffer.
xbref  0 vdd refi ref   BUFx2_ASAP7_75t_L
xbfb   0 vdd fbi  fb    BUFx2_fb
xbrst  0 vdd rsti rst   BUFx2_ASAP7_75t_L
xbt0   0 vdd t0i  t0    BUFx2_ASAP7_75t_L
xbt1   0 vdd t1i  t1    BUFx2_ASAP7_75t_L
xbt2   0 vdd t2i  t2    BUFx2_ASAP7_75t_L
xben   0 vdd vdd  en    BUFx2_ASAP7_75t_L
xbpre  0 vdd 0    pre   BUFx2_ASAP7_75t_L
xbs0   0 vdd vdd  s0    BUFx2_ASAP7_75t_L
xbs1   0 vdd vdd  s1    BUFx2_ASAP7_75t_L

* detector and pump, wired as in es_pll: the lead pulse drives the pump's sink
xpfd   ref fb rst lead leadb lag lagb vdd 0 es_pfd
xcp    lag lagb lead leadb t0 t1 t2 en icp out vdd 0 es_cp
* 0 V, reads the pump's current into the filter
vprobe out vctrl 0

* bias, filter and the next stage on vctrl
xbias  vdd icp ipre vdd 0 es_bias
xlf    vctrl pre s0 s1 ipre vdd 0 es_lf
xv2i   vctrl vbp vbf vdd 0 es_vco_v2i

* long nets as in es_pll
cwvc   vctrl 0 {5f*wire}
cwref  ref   0 {5f*wire}
cwfb   fb    0 {3f*wire}
cwrst  rst   0 {2f*wire}
cwt0   t0    0 {2f*wire}
cwt1   t1    0 {2f*wire}
cwt2   t2    0 {2f*wire}
cwen   en    0 {2f*wire}
cwpre  pre   0 {2f*wire}
cws0   s0    0 {2f*wire}
cws1   s1    0 {2f*wire}

* wire loads
cwl1   lead  0 {0.15f*wire}
cwl2   leadb 0 {0.15f*wire}
cwl3   lag   0 {0.15f*wire}
cwl4   lagb  0 {0.15f*wire}
cwl5   icp   0 {0.15f*wire}
cwl6   ipre  0 {0.15f*wire}
cwl7   vbp   0 {0.15f*wire}
.ends pump_front
