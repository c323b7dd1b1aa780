Residue settling in the amplify phase, largest steps
.param vdd=3.3 vddd=1.8
.include ../cells/boucla_adc.spice

* At the project's reltol of 1e-4, OUT wanders by a few tenths of a mV over the 10 us
* hold, as much as the drift being measured. 1e-5 gives the same waveform as 1e-6.
.options reltol=1e-5
* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15

* Phase times
* S to 1.00 us, rst opens at 1.00, smp at 1.05, F from 1.10 to 1.60 us,
* s1o opens at 1.60, DAC closes at 1.65 us.
.param t_rst=1.00u t_smp=1.05u t_f=1.10u t_a=1.60u t_dac=1.65u
.param t_end={t_dac + 0.9u} t_middle={t_dac + 5u} t_settled={t_dac + 10u}

.subckt settle_case avdd dvdd vss comp_hi comp_lo comp_ov params: vin=1.8 dhi=0 dlo=0
vvin vin_source vss {vin}
rvin vin_source vin 2k
vvrh vrh_source vss 2.2
rvrh vrh_source vrh 100
vvrl vrl_source vss 1.4
rvrl vrl_source vrl 100
vvsum vsum_source vss 0.4
rvsum vsum_source vsum 100

xadc avdd dvdd vss vin vrh vrl vsum en smp fb s1o s1s s1v rst pre ahi alo bhi blo strobe
+ comp_hi comp_lo comp_ov boucla_adc

* Control drivers, as the controller's buffers
vrst rst_in vss pwl(0 {vddd} {t_rst} {vddd} {t_rst+1n} 0)
vpre pre_in vss pwl(0 {vddd} {t_f} {vddd} {t_f+1n} 0)
vsmp smp_in vss pwl(0 {vddd} {t_smp} {vddd} {t_smp+1n} 0)
vfb fb_in vss pwl(0 0 {t_f} 0 {t_f+1n} {vddd})
vs1o s1o_in vss pwl(0 0 {t_f} 0 {t_f+1n} {vddd} {t_a} {vddd} {t_a+1n} 0)
vs1s s1s_in vss {vddd}
vs1v s1v_in vss 0
vhi hi_in vss pwl(0 0 {t_dac} 0 {t_dac+1n} {dhi*vddd})
vlo lo_in vss pwl(0 0 {t_dac} 0 {t_dac+1n} {dlo*vddd})
vstrobe strobe_in vss 0
ven en_in vss {vddd}
xbrst rst_in vss vss dvdd dvdd rst sky130_fd_sc_hd__buf_2
xbpre pre_in vss vss dvdd dvdd pre sky130_fd_sc_hd__buf_2
xbsmp smp_in vss vss dvdd dvdd smp sky130_fd_sc_hd__buf_2
xbfb fb_in vss vss dvdd dvdd fb sky130_fd_sc_hd__buf_2
xbs1o s1o_in vss vss dvdd dvdd s1o sky130_fd_sc_hd__buf_2
xbs1s s1s_in vss vss dvdd dvdd s1s sky130_fd_sc_hd__buf_2
xbs1v s1v_in vss vss dvdd dvdd s1v sky130_fd_sc_hd__buf_2
xbahi hi_in vss vss dvdd dvdd ahi sky130_fd_sc_hd__buf_2
xbbhi hi_in vss vss dvdd dvdd bhi sky130_fd_sc_hd__buf_2
xbalo lo_in vss vss dvdd dvdd alo sky130_fd_sc_hd__buf_2
xbblo lo_in vss vss dvdd dvdd blo sky130_fd_sc_hd__buf_2
xbstrobe strobe_in vss vss dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xben en_in vss vss dvdd dvdd en sky130_fd_sc_hd__buf_2
.ends settle_case

* Supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* Cases, each comparator output loaded by a logic input
* d2 samples VRCH - 60 mV and falls to about 1.48 V, d0 samples VRCL + 60 mV
* and rises to about 2.12 V. top samples VRM and rises to VRH, where the
* over-range detector watches OUT, so any load it puts on OUT shows there.
xd2 avdd dvdd 0 hi2 lo2 ov2 settle_case vin=1.84 dhi=1 dlo=0
xd0 avdd dvdd 0 hi0 lo0 ov0 settle_case vin=1.76 dhi=0 dlo=1
xtop avdd dvdd 0 hitop lotop ovtop settle_case vin=1.8 dhi=0 dlo=1
xloadhi2 hi2 0 0 dvdd dvdd hi2_load sky130_fd_sc_hd__buf_1
xloadlo2 lo2 0 0 dvdd dvdd lo2_load sky130_fd_sc_hd__buf_1
xloadhi0 hi0 0 0 dvdd dvdd hi0_load sky130_fd_sc_hd__buf_1
xloadlo0 lo0 0 0 dvdd dvdd lo0_load sky130_fd_sc_hd__buf_1
xloadov2 ov2 0 0 dvdd dvdd ov2_load sky130_fd_sc_hd__buf_1
xloadov0 ov0 0 0 dvdd dvdd ov0_load sky130_fd_sc_hd__buf_1
xloadhitop hitop 0 0 dvdd dvdd hitop_load sky130_fd_sc_hd__buf_1
xloadlotop lotop 0 0 dvdd dvdd lotop_load sky130_fd_sc_hd__buf_1
xloadovtop ovtop 0 0 dvdd dvdd ovtop_load sky130_fd_sc_hd__buf_1

.save v(xd2.xadc.out) v(xd0.xadc.out) v(xtop.xadc.out)
.tran 2n {t_settled+50n}

* OUT before the DAC switches, at the end of the phase, halfway and settled
* The controller opens s1s 0.95 us after the DAC closes, so the end of the
* phase is read 50 ns early. The junctions on SUM and sd1 leak about 18 pA at
* ff and 70 C, which makes OUT drift over the 10 us hold, so it is read 5 us
* before the end too and the post script takes the drift out.
* The differences are taken here because .meas prints only seven digits.
.meas tran start_d2 find v(xd2.xadc.out) at={t_a}
.meas tran end_d2 find v(xd2.xadc.out) at={t_end}
.meas tran middle_d2 find v(xd2.xadc.out) at={t_middle}
.meas tran settled_d2 find v(xd2.xadc.out) at={t_settled}
.meas tran raw_d2 param='end_d2 - settled_d2'
.meas tran drift_d2 param='settled_d2 - middle_d2'
.meas tran start_d0 find v(xd0.xadc.out) at={t_a}
.meas tran end_d0 find v(xd0.xadc.out) at={t_end}
.meas tran middle_d0 find v(xd0.xadc.out) at={t_middle}
.meas tran settled_d0 find v(xd0.xadc.out) at={t_settled}
.meas tran raw_d0 param='end_d0 - settled_d0'
.meas tran drift_d0 param='settled_d0 - middle_d0'
.meas tran start_top find v(xtop.xadc.out) at={t_a}
.meas tran end_top find v(xtop.xadc.out) at={t_end}
.meas tran middle_top find v(xtop.xadc.out) at={t_middle}
.meas tran settled_top find v(xtop.xadc.out) at={t_settled}
.meas tran raw_top param='end_top - settled_top'
.meas tran drift_top param='settled_top - middle_top'

* read times, for the drift correction
.meas tran t_end_us param='t_end * 1e6'
.meas tran t_middle_us param='t_middle * 1e6'
.meas tran t_settled_us param='t_settled * 1e6'

* OUT over the amplify phase, for the datasheet
* The deck runs its own transient and quits, because ngspice in batch mode
* would otherwise run the .tran a second time after the control block.
* OUT is resampled every 5 ns from 1.55 to 2.6 us, which keeps the file near 15 kB.
.control
run
set transient = $curplot
setplot new
compose time start=1.55u stop=2.6u step=5n
setscale time
let out_d2 = interpolate({$transient}.v(xd2.xadc.out))
let out_d0 = interpolate({$transient}.v(xd0.xadc.out))
let out_top = interpolate({$transient}.v(xtop.xadc.out))
set wr_singlescale
set wr_vecnames
wrdata settle_out.txt out_d2 out_d0 out_top
quit
.endc
.end
