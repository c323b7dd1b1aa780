One conversion of vin by the column and its controller
* The controller runs in Icarus through d_cosim. start is high from the
* beginning, so the conversion begins as soon as the controller has woken the
* column after reset, and valid marks its end. Only the code bits and supply currents are saved.
.param vdd=3.3 vddd=1.8 vin=1.8
.param vrh_level=2.2 vrl_level=1.4 vsum_level=0.4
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
vvin vin_source 0 {vin}
rvin vin_source vin 2k

* Clock, reset and start
* Reset is released on a falling clock edge, 0.2 us in.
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
.save i(vavdd) i(vvrh) i(vvrl) i(vvsum)
.save v(xadc.out) v(xadc.sum) v(xadc.xdac.sd1) v(xadc.xdac.ga) v(xadc.xdac.gb) v(xadc.xdac.g2)
.save v(smp) v(fb) v(s1s) v(strobe)
* Looser than the configuration's 1e-4, because the conversions are most of CI's
* time. On the extracted array at tt it gave the same codes at the six convert_all
* inputs in 61 s of CPU a conversion against 100 s.
.options reltol=1e-3
* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15
.csparam t_stop={t_read + 50n}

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


* Average supply currents over the conversion
* It runs from the first rising clock after reset, 385 clocks.
* The first rising clock after reset is at 225 ns, and the controller then holds
* the array parked for its wake count and open for one clock.
.param wake_clocks=40
.param t_begin={225n + (wake_clocks + 1)*50n} t_end={t_begin + 385*50n} t_read={t_end + 100n}
.meas tran i_avdd avg i(vavdd) from={t_begin} to={t_end}
.meas tran i_vrh avg i(vvrh) from={t_begin} to={t_end}
.meas tran i_vrl avg i(vvrl) from={t_begin} to={t_end}
.meas tran i_vsum avg i(vvsum) from={t_begin} to={t_end}

* Highest residue once F has begun
.meas tran out_max_v max v(xadc.out) from={t_begin + 22*50n} to={t_end}

* Code, read two clocks after the conversion's end, with valid high
.meas tran valid_level find v(valid) at={t_read}
.meas tran bit0 find v(code0) at={t_read}
.meas tran bit1 find v(code1) at={t_read}
.meas tran bit2 find v(code2) at={t_read}
.meas tran bit3 find v(code3) at={t_read}
.meas tran bit4 find v(code4) at={t_read}
.meas tran bit5 find v(code5) at={t_read}
.meas tran bit6 find v(code6) at={t_read}
.meas tran bit7 find v(code7) at={t_read}
.meas tran bit8 find v(code8) at={t_read}
.meas tran bit9 find v(code9) at={t_read}
.meas tran bit10 find v(code10) at={t_read}

* Levels for the post script
.meas tran vin_v param='vin'
.meas tran vdd_v param='vdd'
.meas tran vddd_v param='vddd'
.meas tran vrh_v param='vrh_level'
.meas tran vrl_v param='vrl_level'
.meas tran vsum_v param='vsum_level'
.end
