Column offset, settling and drift from one short step
* S, F, then A(1) and A(2) with D = 1 and their holds at VRM, timed clock for
* clock as the controller does, then A(3) with D = 2 held on for 4 us.
.include ../../cells/boucla_adc.spice

* Clock edges in ticks of 50 ns
* Round 0 (S and F) is ticks 0 to 31 and each later round 44 ticks. In a round
* s1s is on for ticks 0 to 19, the DAC for 1 to 20, s1v for 22 to 41 and s1o
* for 22 to 43, and the comparators are strobed in tick 43, as in a conversion.
.param tick=50n
.param t_rst={20*tick} t_smp_on={1*tick} t_smp={21*tick} t_f={22*tick} t_strobe0={31*tick}
.param t_a1={32*tick} t_a2={76*tick} t_a3={120*tick}
.param t_dac3={t_a3 + tick}
.param t_end={t_dac3 + 0.9u} t_middle={t_dac3 + 2u} t_settled={t_dac3 + 4u}

* Supplies and references, each through its source impedance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vvrh vrh_source 0 2.2
rvrh vrh_source vrh 100
vvrl vrl_source 0 1.4
rvrl vrl_source vrl 100
vvsum vsum_source 0 0.4
rvsum vsum_source vsum 100
vvin vin_source 0 1.8
rvin vin_source vin 2k

xadc avdd dvdd 0 vin vrh vrl vsum en smp fb s1o s1s s1v rst pre ahi alo bhi blo strobe
+ comp_hi comp_lo comp_ov boucla_adc
xload_hi comp_hi 0 0 dvdd dvdd load_hi sky130_fd_sc_hd__buf_1
xload_lo comp_lo 0 0 dvdd dvdd load_lo sky130_fd_sc_hd__buf_1
xload_ov comp_ov 0 0 dvdd dvdd load_ov sky130_fd_sc_hd__buf_1

* Controls, through the controller's output buffers
vrst rst_in 0 pwl(0 {vddd} {t_rst} {vddd} {t_rst+1n} 0)
vpre pre_in 0 pwl(0 {vddd} {t_f} {vddd} {t_f+1n} 0)
vsmp smp_in 0 pwl(0 0 {t_smp_on} 0 {t_smp_on+1n} {vddd} {t_smp} {vddd} {t_smp+1n} 0)
vfb fb_in 0 pwl(0 0 {t_f} 0 {t_f+1n} {vddd})
vs1o s1o_in 0 pwl(0 0 {t_f} 0 {t_f+1n} {vddd} {t_a1} {vddd} {t_a1+1n} 0
+ {t_a1+22*tick} 0 {t_a1+22*tick+1n} {vddd} {t_a2} {vddd} {t_a2+1n} 0
+ {t_a2+22*tick} 0 {t_a2+22*tick+1n} {vddd} {t_a3} {vddd} {t_a3+1n} 0)
vs1s s1s_in 0 pwl(0 {vddd} {t_a1+20*tick} {vddd} {t_a1+20*tick+1n} 0
+ {t_a2} 0 {t_a2+1n} {vddd} {t_a2+20*tick} {vddd} {t_a2+20*tick+1n} 0
+ {t_a3} 0 {t_a3+1n} {vddd})
vs1v s1v_in 0 pwl(0 0 {t_a1+22*tick} 0 {t_a1+22*tick+1n} {vddd} {t_a1+42*tick} {vddd} {t_a1+42*tick+1n} 0
+ {t_a2+22*tick} 0 {t_a2+22*tick+1n} {vddd} {t_a2+42*tick} {vddd} {t_a2+42*tick+1n} 0)
vahi ahi_in 0 pwl(0 0 {t_a1+tick} 0 {t_a1+tick+1n} {vddd} {t_a1+21*tick} {vddd} {t_a1+21*tick+1n} 0
+ {t_a2+tick} 0 {t_a2+tick+1n} {vddd} {t_a2+21*tick} {vddd} {t_a2+21*tick+1n} 0
+ {t_dac3} 0 {t_dac3+1n} {vddd})
vblo blo_in 0 pwl(0 0 {t_a1+tick} 0 {t_a1+tick+1n} {vddd} {t_a1+21*tick} {vddd} {t_a1+21*tick+1n} 0
+ {t_a2+tick} 0 {t_a2+tick+1n} {vddd} {t_a2+21*tick} {vddd} {t_a2+21*tick+1n} 0)
vbhi bhi_in 0 pwl(0 0 {t_dac3} 0 {t_dac3+1n} {vddd})
valo alo_in 0 0
vstrobe strobe_in 0 pwl(0 0 {t_strobe0} 0 {t_strobe0+1n} {vddd} {t_a1} {vddd} {t_a1+1n} 0
+ {t_a1+43*tick} 0 {t_a1+43*tick+1n} {vddd} {t_a2} {vddd} {t_a2+1n} 0
+ {t_a2+43*tick} 0 {t_a2+43*tick+1n} {vddd} {t_a3} {vddd} {t_a3+1n} 0)
xbrst rst_in 0 0 dvdd dvdd rst sky130_fd_sc_hd__buf_2
xbpre pre_in 0 0 dvdd dvdd pre sky130_fd_sc_hd__buf_2
xbsmp smp_in 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
xbfb fb_in 0 0 dvdd dvdd fb sky130_fd_sc_hd__buf_2
xbs1o s1o_in 0 0 dvdd dvdd s1o sky130_fd_sc_hd__buf_2
xbs1s s1s_in 0 0 dvdd dvdd s1s sky130_fd_sc_hd__buf_2
xbs1v s1v_in 0 0 dvdd dvdd s1v sky130_fd_sc_hd__buf_2
xbahi ahi_in 0 0 dvdd dvdd ahi sky130_fd_sc_hd__buf_2
xbalo alo_in 0 0 dvdd dvdd alo sky130_fd_sc_hd__buf_2
xbbhi bhi_in 0 0 dvdd dvdd bhi sky130_fd_sc_hd__buf_2
xbblo blo_in 0 0 dvdd dvdd blo sky130_fd_sc_hd__buf_2
xbstrobe strobe_in 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
ven en_in 0 {vddd}
xben en_in 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_2

* The configuration's reltol of 1e-4. With gmin at 1e-15 the drift at ff is
* about 10 uV a us, and against reltol 1e-5 (ss and ff, nominal and one seed
* each) every level moved by 7 uV at most, the drift by 2 uV a us and the
* settling share by 3e-7, in 0.6 of the CPU.
* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15
.save v(xadc.out) v(vin) v(vrh) v(vrl) v(vsum)
* A largest step of 10 ns in place of 2 ns reads every level within 3 uV and
* the settling share within 3e-6, in four fifths of the time.
.tran 2n {t_settled + 20n} 0 10n

* Input as sampled, and OUT where each comparator decides, before its strobe kicks it
.meas tran vin_v find v(vin) at={t_rst}
.meas tran out_f_v find v(xadc.out) at={t_strobe0 - 1n}
.meas tran out_h1_v find v(xadc.out) at={t_a1 + 43*tick - 1n}
.meas tran out_h2_v find v(xadc.out) at={t_a2 + 43*tick - 1n}
.meas tran vrh_v find v(vrh) at={t_a2 + 43*tick - 1n}
.meas tran vrl_v find v(vrl) at={t_a2 + 43*tick - 1n}
.meas tran vsum_v find v(vsum) at={t_a2 + 43*tick - 1n}

* A(3) step from VRM to about VRL, read as the settle bench reads its cases
.meas tran start_v find v(xadc.out) at={t_a3}
.meas tran end_v find v(xadc.out) at={t_end}
.meas tran middle_v find v(xadc.out) at={t_middle}
.meas tran settled_v find v(xadc.out) at={t_settled}
.meas tran raw_v param='end_v - settled_v'
.meas tran drift_v param='settled_v - middle_v'
.meas tran t_end_us param='t_end * 1e6'
.meas tran t_middle_us param='t_middle * 1e6'
.meas tran t_settled_us param='t_settled * 1e6'
.end
