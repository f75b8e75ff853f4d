* es_vco_v2i noise at the ring's loads, referred to vctrl
* The wrapper deck sets .param vc and vcm (the ring's mean output level) and includes the corner header and the
* netlist before this file. Every input and output of the three ring cells is held at vcm, so the loads' own
* noise flows into the holding source and reaches vbp and vbf only through their capacitances; the fit takes only
* es_vco_v2i's devices, by name. The operating point finds the start-up timer run out, so the filter is closed.

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* control voltage through 100 ohm
Vc vcs 0 dc {vc} ac 1
Rc vcs vctrl 100

* tuning stage and the ring's cells, wired as in es_vco; band lines low (fins off)
Xv2i vctrl vbp vbf vdd vss es_vco_v2i
Xs0 cm cm cm cm sp cm vbp vbf vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss es_vco_cell
Xs1 cm cm cm cm cm cm vbp vbf vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss es_vco_cell
Xs2 cm cm cm cm cm cm vbp vbf vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss es_vco_cell

* ring level, and one output's current sensed through 1 ohm: the noise is read there
Vcm cm 0 {vcm}
Vsense cm sp 0
Hsense sense 0 Vsense 1

* wire loads
Cw_vctrl vctrl vss {5f*wire}
Cw_vbp vbp vss {0.15f*wire}
Cw_vbf vbf vss {0.15f*wire}
