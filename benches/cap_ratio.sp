Capacitor ratios of the drawn array, by charge at the array's bias
* SUM is held at 0.4 V by a source through 100 ohm. One gate line at a time
* steps from 1.79 to 1.81 V through its own switch and back, and the charge
* that reaches SUM through the array and s1s is taken from the holding source.
* The kit's models leave out the oxide-thickness mismatch, so the capacitors' own
* random mismatch is not in these ratios, which show what the drawing adds. The
* error model draws the random part for each seed.
.param vdd=3.3 vddd=1.8
.param level=1.8 step=20m
.param low={level - step/2} high={level + step/2}

* Supplies and bench sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vhold hold 0 0.4
rhold hold sum 100
vvsum vsum_source 0 0.4
rvsum vsum_source vsum 100
vvin vin_source 0 {level}
rvin vin_source vin 2k
vvrl vrl_source 0 {level}
rvrl vrl_source vrl 100

* Charge meter
* The holding current is integrated here, in the circuit, so that the integral
* uses the simulator's own integration of the array's charges. .meas integ of
* the same current moved C1/C2 by up to 0.6 % with the time step.
* v(charge) reads the charge in pC.
fcharge 0 charge vhold 1m
ccharge charge 0 1f
rcharge charge 0 1e15
.ic v(charge)=0

* Gate steps
* VRH steps for C1a (A), C1b (B) and C1 (C), then OUT for C2 (D).
vvrh vrh_source 0 pwl(0 {low} 0.2u {low} 0.201u {high} 0.4u {high} 0.401u {low}
+ 0.8u {low} 0.801u {high} 1.0u {high} 1.001u {low}
+ 1.4u {low} 1.401u {high} 1.6u {high} 1.601u {low})
rvrh vrh_source vrh 100
vout out_source 0 pwl(0 {low} 2.0u {low} 2.001u {high} 2.2u {high} 2.201u {low})
rout out_source out 100

* Switch drives through the controller's buffers
* ahi and blo for A, bhi and alo for B, ahi and bhi for C and D, each change
* breaking before it makes. fb holds C2's gate on OUT and s1s joins sd1 to SUM throughout.
vahi ahi_in 0 pwl(0 {vddd} 0.6u {vddd} 0.601u 0 1.25u 0 1.251u {vddd})
vblo blo_in 0 pwl(0 {vddd} 0.6u {vddd} 0.601u 0)
vbhi bhi_in 0 pwl(0 0 0.65u 0 0.651u {vddd} 1.2u {vddd} 1.201u 0 1.25u 0 1.251u {vddd})
valo alo_in 0 pwl(0 0 0.65u 0 0.651u {vddd} 1.2u {vddd} 1.201u 0)
von on_in 0 {vddd}
voff off_in 0 0
xbahi ahi_in 0 0 dvdd dvdd ahi sky130_fd_sc_hd__buf_2
xbalo alo_in 0 0 dvdd dvdd alo sky130_fd_sc_hd__buf_2
xbbhi bhi_in 0 0 dvdd dvdd bhi sky130_fd_sc_hd__buf_2
xbblo blo_in 0 0 dvdd dvdd blo sky130_fd_sc_hd__buf_2
xbfb on_in 0 0 dvdd dvdd fb sky130_fd_sc_hd__buf_2
xbs1s on_in 0 0 dvdd dvdd s1s sky130_fd_sc_hd__buf_2
xbsmp off_in 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
xbs1o off_in 0 0 dvdd dvdd s1o sky130_fd_sc_hd__buf_2
xbpre off_in 0 0 dvdd dvdd pre sky130_fd_sc_hd__buf_2
xbs1v off_in 0 0 dvdd dvdd s1v sky130_fd_sc_hd__buf_2
xbrst off_in 0 0 dvdd dvdd rst sky130_fd_sc_hd__buf_2

xdut avdd dvdd 0 0 vin vrh vrl vsum sum out smp fb s1o s1s s1v rst pre ahi alo bhi blo boucla_capdac

* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15

.save v(charge) v(vrh) v(out)
.tran 10n 2.4u

* Charge over 200 ns windows, the up step less the step back
* Leakage into SUM adds the same to both windows and drops out.
.meas tran a0 find v(charge) at=0.19u
.meas tran a1 find v(charge) at=0.39u
.meas tran a2 find v(charge) at=0.59u
.meas tran b0 find v(charge) at=0.79u
.meas tran b1 find v(charge) at=0.99u
.meas tran b2 find v(charge) at=1.19u
.meas tran c0 find v(charge) at=1.39u
.meas tran c1 find v(charge) at=1.59u
.meas tran c2 find v(charge) at=1.79u
.meas tran d0 find v(charge) at=1.99u
.meas tran d1 find v(charge) at=2.19u
.meas tran d2 find v(charge) at=2.39u
.meas tran q_c1a_pc param='((a1 - a0) - (a2 - a1)) / 2'
.meas tran q_c1b_pc param='((b1 - b0) - (b2 - b1)) / 2'
.meas tran q_c1_pc param='((c1 - c0) - (c2 - c1)) / 2'
.meas tran q_c2_pc param='((d1 - d0) - (d2 - d1)) / 2'

* Steps as they arrive at the pins
.meas tran vrh_low find v(vrh) at=0.19u
.meas tran vrh_high find v(vrh) at=0.39u
.meas tran out_low find v(out) at=1.99u
.meas tran out_high find v(out) at=2.19u
.meas tran vrh_step_v param='vrh_high - vrh_low'
.meas tran out_step_v param='out_high - out_low'
.end
