* Boucla comparator reference ladder, VRH to VRL in eight equal steps

.subckt boucla_ladder vrh vrl vrch vrcl avdd vss runb

* power-down switch
* Open while run is low, so the ladder draws nothing and the taps fall to VRL.
* Its well is on AVDD, never below VRH. W = 200 gives 55 to 80 ohm at 2.2 V in
* series with the 200 kohm, which lowers VRCH by 0.14 to 0.20 mV and VRCL by
* 0.08 to 0.12 mV over tt, ss and ff. After a wake the taps are back within
* 0.1 mV in under 0.8 us.
xswitch top runb vrh avdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* eight 25 kohm segments
* 200 kohm in all gives 4 uA across 0.8 V. Each segment is one w=1 l=76 strip
* (about 76 squares at 325 ohm plus two heads), wide enough to keep the tap mismatch small.
xr1 top tap7 vss sky130_fd_pr__res_high_po w=1 l=76
xr2 tap7 tap6 vss sky130_fd_pr__res_high_po w=1 l=76
xr3 tap6 vrch vss sky130_fd_pr__res_high_po w=1 l=76
xr4 vrch tap4 vss sky130_fd_pr__res_high_po w=1 l=76
xr5 tap4 vrcl vss sky130_fd_pr__res_high_po w=1 l=76
xr6 vrcl tap2 vss sky130_fd_pr__res_high_po w=1 l=76
xr7 tap2 tap1 vss sky130_fd_pr__res_high_po w=1 l=76
xr8 tap1 vrl vss sky130_fd_pr__res_high_po w=1 l=76

* tap decoupling
* Each strobe pulls about 20 fC from a tap through the comparator input pair. That moved
* the bare tap by over 200 mV, so about 1 pF of MIM over the strips holds it near 20 mV.
xcdh vrch vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdl vrcl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tap routing to the comparators
* about 60 um of metal 2 each
cw_vrch vrch vss 10f
cw_vrcl vrcl vss 10f

.ends boucla_ladder
