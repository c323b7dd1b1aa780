Parasitic capacitance of SUM, with the array and the amplifier's input on it
* Every gate sits at 1.8 V and SUM at 0.4 V, the bias of the cap_ratio bench,
* and SUM steps by 20 mV and back. The charge drawn less the array's own
* C1a + C1b + C2 at that bias is what SUM carries besides them.
.include ../../cells/boucla_adc.spice
.param level=1.8 step=20m
.param low={0.4 - step/2} high={0.4 + step/2}

* Supplies and bench sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vvsum vsum_source 0 0.4
rvsum vsum_source vsum 100
vvin vin_source 0 {level}
rvin vin_source vin 2k
vvrh vrh_source 0 {level}
rvrh vrh_source vrh 100
vvrl vrl_source 0 {level}
rvrl vrl_source vrl 100

* OUT is held stiffly, because the open-loop amplifier pushes a few uA into it
* as SUM steps, and that must not move C2's gate.
vout out_source 0 {level}
rout out_source out 1

* SUM steps through the charge meter
vhold hold 0 pwl(0 {low} 0.2u {low} 0.201u {high} 0.4u {high} 0.401u {low})
rhold hold sum 100
fcharge 0 charge vhold 1m
ccharge charge 0 1f
rcharge charge 0 1e15
.ic v(charge)=0

* Amplify-phase switches: C1a to VRH, C1b to VRL, C2 on OUT, sd1 on SUM
von on_in 0 {vddd}
voff off_in 0 0
xbahi on_in 0 0 dvdd dvdd ahi sky130_fd_sc_hd__buf_2
xbblo on_in 0 0 dvdd dvdd blo sky130_fd_sc_hd__buf_2
xbfb on_in 0 0 dvdd dvdd fb sky130_fd_sc_hd__buf_2
xbs1s on_in 0 0 dvdd dvdd s1s sky130_fd_sc_hd__buf_2
xboff off_in 0 0 dvdd dvdd off sky130_fd_sc_hd__buf_2

xbias avdd 0 avdd 0 vbp vbpc vbnc vbn boucla_bias
xamp avdd 0 vsum sum out vbp vbpc vbnc vbn boucla_amp
xdac avdd dvdd 0 0 vin vrh vrl vsum sum out off fb off s1s off off off ahi off off blo boucla_capdac

* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15

.save v(charge) v(sum)
.tran 10n 0.6u

* Charge over 200 ns windows, the up step less the step back
.meas tran q0 find v(charge) at=0.19u
.meas tran q1 find v(charge) at=0.39u
.meas tran q2 find v(charge) at=0.59u
.meas tran sum_low find v(sum) at=0.19u
.meas tran sum_high find v(sum) at=0.39u
.meas tran q_sum_pc param='((q1 - q0) - (q2 - q1)) / 2'
.meas tran sum_step_v param='sum_high - sum_low'
.end
