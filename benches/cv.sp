Gate capacitor C-V of one array unit at the summing-node bias
* The unit nfet_01v8 of boucla_capdac, source and drain on SUM at 0.4 V and
* body on VSS. The gate is ramped so that V(gate, SUM) runs from 0.9 to 1.9 V,
* and C = i(source/drain) / (dV/dt), with dV/dt = 0.1 V/us, is taken where V lies within 1.0 to 1.8 V.
.param vdd=3.3 vddd=1.8

vsum sum 0 0.4
vgate gate 0 pwl(0 1.3 1u 1.3 11u 2.3)
xunit sum gate sum 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38

.control
set wr_singlescale
set wr_vecnames
tran 5n 11u 0 5n
let vcap = v(gate) - v(sum)
let cap = i(vsum) / 1e5
wrdata cv.dat vcap cap
.endc
.end
