Four conversions across the over-range limit, back to back
* 2.205 V (above VRH by more than any offset of the column), 1.8052 V, 1.3 V
* and 1.8052 V, each through the 2 kohm source. start stays high, so the
* conversions follow each other every 385 clocks, and each input is set up
* in the middle of the conversion before its own, well after smp has opened.
.param vdd=3.3 vddd=1.8
.param vrh_level=2.2 vrl_level=1.4 vsum_level=0.4
.param vin_over=2.205 vin_mid=1.8052 vin_under=1.3
* The first conversion begins once the controller has woken the column after
* reset: the first rising clock at 225 ns, the wake count and one open clock.
.param wake_clocks=40
.param t_clock=50n t_begin={225n + (wake_clocks + 1)*t_clock} t_conversion={385*t_clock}
.param t_change={t_begin + 200*t_clock}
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
vvin vin_source 0 pwl(0 {vin_over}
+ {t_change} {vin_over} {t_change + 1n} {vin_mid}
+ {t_change + t_conversion} {vin_mid} {t_change + t_conversion + 1n} {vin_under}
+ {t_change + 2*t_conversion} {vin_under} {t_change + 2*t_conversion + 1n} {vin_mid})
rvin vin_source vin 2k

* Clock, reset and start
vclk clk_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
rclk clk_source clk 50
vrst_n rst_n_source 0 pwl(0 0 200n 0 201n {vddd})
rrst_n rst_n_source rst_n 50
vstart start_source 0 {vddd}
rstart start_source start 50
vcds cds_source 0 0
rcds cds_source cds 50
vpd pd_source 0 0
rpd pd_source pd 50

* Column and controller
xadc avdd dvdd 0 vin vrh vrl vsum en smp fb s1o s1s s1v rst pre ahi alo bhi blo strobe comp_hi comp_lo comp_ov
+ boucla_adc
xctrl dvdd 0 clk rst_n start cds pd comp_hi comp_lo comp_ov smp fb s1o s1s s1v rst pre ahi alo bhi blo strobe en sig
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid boucla_ctrl_cosim

.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
.save v(xadc.out) v(xadc.sum) v(xadc.xdac.sd1) v(xadc.xdac.ga) v(xadc.xdac.gb) v(xadc.xdac.g2)
.save v(smp) v(fb) v(s1s) v(strobe)
* Looser than the configuration's 1e-4, because the conversions are most of CI's
* time. On the extracted array at tt it gave the same codes at the six convert_all
* inputs in 61 s of CPU a conversion against 100 s.
.options reltol=1e-3
* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15
.csparam t_stop={t_begin + 4*t_conversion + 150n}

* Run once, then write the capacitor voltages and phase edges for the post script.
* quit stops batch mode from running the analysis a second time, which d_cosim
* cannot do.
.control
set wr_singlescale
set wr_vecnames
tran 5n $&t_stop
wrdata caps.dat v(xadc.xdac.ga) v(xadc.xdac.gb) v(xadc.xdac.g2) v(xadc.xdac.sd1) v(xadc.sum) v(smp) v(fb) v(s1s) v(strobe)
quit
.endc

* Highest residue once the first F has begun
.meas tran out_max_v max v(xadc.out) from={t_begin + 22*t_clock} to={t_begin + 4*t_conversion}

* Codes, each read 100 ns after its conversion ends, with valid high
.meas tran valid_0 find v(valid) at={t_begin + t_conversion + 100n}
.meas tran valid_1 find v(valid) at={t_begin + 2*t_conversion + 100n}
.meas tran valid_2 find v(valid) at={t_begin + 3*t_conversion + 100n}
.meas tran valid_3 find v(valid) at={t_begin + 4*t_conversion + 100n}
.meas tran bit0_0 find v(code0) at={t_begin + t_conversion + 100n}
.meas tran bit1_0 find v(code1) at={t_begin + t_conversion + 100n}
.meas tran bit2_0 find v(code2) at={t_begin + t_conversion + 100n}
.meas tran bit3_0 find v(code3) at={t_begin + t_conversion + 100n}
.meas tran bit4_0 find v(code4) at={t_begin + t_conversion + 100n}
.meas tran bit5_0 find v(code5) at={t_begin + t_conversion + 100n}
.meas tran bit6_0 find v(code6) at={t_begin + t_conversion + 100n}
.meas tran bit7_0 find v(code7) at={t_begin + t_conversion + 100n}
.meas tran bit8_0 find v(code8) at={t_begin + t_conversion + 100n}
.meas tran bit9_0 find v(code9) at={t_begin + t_conversion + 100n}
.meas tran bit0_1 find v(code0) at={t_begin + 2*t_conversion + 100n}
.meas tran bit1_1 find v(code1) at={t_begin + 2*t_conversion + 100n}
.meas tran bit2_1 find v(code2) at={t_begin + 2*t_conversion + 100n}
.meas tran bit3_1 find v(code3) at={t_begin + 2*t_conversion + 100n}
.meas tran bit4_1 find v(code4) at={t_begin + 2*t_conversion + 100n}
.meas tran bit5_1 find v(code5) at={t_begin + 2*t_conversion + 100n}
.meas tran bit6_1 find v(code6) at={t_begin + 2*t_conversion + 100n}
.meas tran bit7_1 find v(code7) at={t_begin + 2*t_conversion + 100n}
.meas tran bit8_1 find v(code8) at={t_begin + 2*t_conversion + 100n}
.meas tran bit9_1 find v(code9) at={t_begin + 2*t_conversion + 100n}
.meas tran bit0_2 find v(code0) at={t_begin + 3*t_conversion + 100n}
.meas tran bit1_2 find v(code1) at={t_begin + 3*t_conversion + 100n}
.meas tran bit2_2 find v(code2) at={t_begin + 3*t_conversion + 100n}
.meas tran bit3_2 find v(code3) at={t_begin + 3*t_conversion + 100n}
.meas tran bit4_2 find v(code4) at={t_begin + 3*t_conversion + 100n}
.meas tran bit5_2 find v(code5) at={t_begin + 3*t_conversion + 100n}
.meas tran bit6_2 find v(code6) at={t_begin + 3*t_conversion + 100n}
.meas tran bit7_2 find v(code7) at={t_begin + 3*t_conversion + 100n}
.meas tran bit8_2 find v(code8) at={t_begin + 3*t_conversion + 100n}
.meas tran bit9_2 find v(code9) at={t_begin + 3*t_conversion + 100n}
.meas tran bit0_3 find v(code0) at={t_begin + 4*t_conversion + 100n}
.meas tran bit1_3 find v(code1) at={t_begin + 4*t_conversion + 100n}
.meas tran bit2_3 find v(code2) at={t_begin + 4*t_conversion + 100n}
.meas tran bit3_3 find v(code3) at={t_begin + 4*t_conversion + 100n}
.meas tran bit4_3 find v(code4) at={t_begin + 4*t_conversion + 100n}
.meas tran bit5_3 find v(code5) at={t_begin + 4*t_conversion + 100n}
.meas tran bit6_3 find v(code6) at={t_begin + 4*t_conversion + 100n}
.meas tran bit7_3 find v(code7) at={t_begin + 4*t_conversion + 100n}
.meas tran bit8_3 find v(code8) at={t_begin + 4*t_conversion + 100n}
.meas tran bit9_3 find v(code9) at={t_begin + 4*t_conversion + 100n}

* Levels for the post script
.meas tran vddd_v param='vddd'
.meas tran vin_over_v param='vin_over'
.meas tran vin_mid_v param='vin_mid'
.meas tran vin_under_v param='vin_under'
.end
