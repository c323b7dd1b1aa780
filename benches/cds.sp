One CDS pair from power-down: the pixel's reset level, then its signal level
* The column starts powered down, with pd high through reset. pd falls, the
* controller wakes the column, and with start and cds high the pair follows at
* once, so its first conversion is the first after wake-up. The pixel is a
* source that moves from the reset to the signal level while sig is high, and
* reaches VIN through 2 kohm.
.param vdd=3.3 vddd=1.8
.param vreset=1.8052 vsignal=1.8052
.param vrh_level=2.2 vrl_level=1.4 vsum_level=0.4
.param t_clock=50n t_pd_off=420n
* The pair's two conversions and their wake-up, 2 us, fit in 41.2 us.
.param t_stop=41.2u
.include ../cells/boucla_adc.spice
.include ctrl_cosim.inc

* Supplies and references, each through its source impedance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vvrh vrh_source 0 {vrh_level}
rvrh vrh_source vrh 100
vvrl vrl_source 0 {vrl_level}
rvrl vrl_source vrl 100
vvsum vsum_source 0 {vsum_level}
rvsum vsum_source vsum 100

* Pixel, reset level until sig rises
bpixel vin_source 0 v = {vreset} + ({vsignal} - {vreset}) * (0.5 + 0.5 * tanh(20 * (v(sig) - {vddd} / 2)))
rvin vin_source vin 2k

* Clock, reset, start, cds and power-down
* Reset is released on a falling clock edge, 0.2 us in. pd falls on another, after
* the controller has parked the array.
vclk clk_source 0 pulse(0 {vddd} 25n 1n 1n 24n {t_clock})
rclk clk_source clk 50
vrst_n rst_n_source 0 pwl(0 0 200n 0 201n {vddd})
rrst_n rst_n_source rst_n 50
vstart start_source 0 {vddd}
rstart start_source start 50
vcds cds_source 0 {vddd}
rcds cds_source cds 50
vpd pd_source 0 pwl(0 {vddd} {t_pd_off} {vddd} {t_pd_off + 1n} 0)
rpd pd_source pd 50

* Column and controller
xadc avdd dvdd 0 vin vrh vrl vsum en smp fb s1o s1s s1v rst pre ahi alo bhi blo strobe comp_hi comp_lo comp_ov
+ boucla_adc
xctrl dvdd 0 clk rst_n start cds pd comp_hi comp_lo comp_ov smp fb s1o s1s s1v rst pre ahi alo bhi blo strobe en sig
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid boucla_ctrl_cosim

.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
.save v(smp) v(strobe) v(en) v(comp_hi) v(comp_lo) v(comp_ov) v(vin)
.save @m.xadc.xbias.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xadc.xbias.xp2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xadc.xbias.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xadc.xbias.xn3.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xadc.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xadc.xamp.xsink1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xadc.xcomp_ov.xtail.msky130_fd_pr__nfet_g5v0d10v5[id]
* As convert, where it gave the same codes as 1e-4 at the six convert_all inputs
.options reltol=1e-3
* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15
.csparam t_stop={t_stop}

* Run once, then write the decisions, the enable and the bias currents for the
* post script. quit stops batch mode from running the analysis a second time,
* which d_cosim cannot do.
.control
set wr_singlescale
set wr_vecnames
tran 5n $&t_stop
wrdata pair.dat v(smp) v(strobe) v(en) v(comp_hi) v(comp_lo) v(comp_ov) v(vin)
+ @m.xadc.xbias.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xadc.xbias.xp2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xadc.xbias.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xadc.xbias.xn3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xadc.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xadc.xamp.xsink1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xadc.xcomp_ov.xtail.msky130_fd_pr__nfet_g5v0d10v5[id]
quit
.endc

* Result, read at the end with valid high
.meas tran valid_level find v(valid) at={t_stop - 10n}
.meas tran bit0 find v(code0) at={t_stop - 10n}
.meas tran bit1 find v(code1) at={t_stop - 10n}
.meas tran bit2 find v(code2) at={t_stop - 10n}
.meas tran bit3 find v(code3) at={t_stop - 10n}
.meas tran bit4 find v(code4) at={t_stop - 10n}
.meas tran bit5 find v(code5) at={t_stop - 10n}
.meas tran bit6 find v(code6) at={t_stop - 10n}
.meas tran bit7 find v(code7) at={t_stop - 10n}
.meas tran bit8 find v(code8) at={t_stop - 10n}
.meas tran bit9 find v(code9) at={t_stop - 10n}
.meas tran bit10 find v(code10) at={t_stop - 10n}

* Levels for the post script
.meas tran vreset_v param='vreset'
.meas tran vsignal_v param='vsignal'
.meas tran vddd_v param='vddd'
.end
