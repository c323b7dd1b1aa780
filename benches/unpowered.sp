Column with AVDD up and DVDD absent, then DVDD brought up with the controller in reset
.param vdd=3.3 vddd=1.8
.include ../cells/boucla_adc.spice
.include ctrl_cosim.inc

* ngspice's default gmin of 1e-12 S across every junction would add a few nA
* of false leakage, as much as the real leakage being measured.
.options gmin=1e-15

* Times
* AVDD comes up first, the references and VIN follow with AVDD settled, and
* DVDD comes last. The AVDD current and hold are read just before DVDD rises.
.param t_refs=2u t_dvdd=5u t_end=8u
.csparam t_refs={t_refs}
.csparam t_window={t_dvdd - 1u}
.csparam t_dvdd={t_dvdd}
.csparam t_end={t_end}

* supplies
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 {t_dvdd} 0 {t_dvdd + 1u} {vddd})

* references and input
* Each ramps over 1 us and stays under AVDD. VIN sits at the top of its range.
vvrh vrh_source 0 pwl(0 0 {t_refs} 0 {t_refs + 1u} 2.2)
rvrh vrh_source vrh 100
vvrl vrl_source 0 pwl(0 0 {t_refs} 0 {t_refs + 1u} 1.4)
rvrl vrl_source vrl 100
vvsum vsum_source 0 pwl(0 0 {t_refs} 0 {t_refs + 1u} 0.4)
rvsum vsum_source vsum 100
vvin vin_source 0 pwl(0 0 {t_refs} 0 {t_refs + 1u} 2.2)
rvin vin_source vin 2k

* column
xadc avdd dvdd 0 vin vrh vrl vsum en smp fb s1o s1s s1v rst pre ahi alo bhi blo strobe
+ comp_hi comp_lo comp_ov boucla_adc

* controller, held in reset
* rst_n stays low to the end, and two clock edges at the start let Icarus take
* the reset, after which the controller drives the parked pattern with en low.
* Its output buffers run from the DVDD node, so every control stays near 0 V
* until DVDD rises, and the parked switches close only as it does.
vclk clk_source 0 pwl(0 0 25n 0 26n {vddd} 50n {vddd} 51n 0 75n 0 76n {vddd} 100n {vddd} 101n 0)
rclk clk_source clk 50
vlow low_source 0 0
rrst_n low_source rst_n 50
rstart low_source start 50
rcds low_source cds 50
rpd low_source pd 50
xctrl dvdd 0 clk rst_n start cds pd comp_hi comp_lo comp_ov smp fb s1o s1s s1v rst pre ahi alo bhi blo strobe en sig
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid boucla_ctrl_cosim

.save i(vavdd) i(vvrh) i(vvin) v(xadc.hold)

.control
set wr_singlescale
set wr_vecnames
tran 5n $&t_end

* Currents drawn from VRH and VIN, for the post script
wrdata sources.dat i(vvrh) i(vvin)

* AVDD current and hold with DVDD absent, references applied
meas tran absent_avdd avg i(vavdd) from=$&t_window to=$&t_dvdd
meas tran absent_hold avg v(xadc.hold) from=$&t_window to=$&t_dvdd
let avdd_absent_na = -1e9 * absent_avdd
let hold_absent_v = absent_hold
let refs_us = t_refs * 1e6
echo "avdd_absent_na = $&avdd_absent_na"
echo "hold_absent_v = $&hold_absent_v"
echo "t_refs_us = $&refs_us"

* hold once DVDD is up
meas tran hold_present_v find v(xadc.hold) at=$&t_end

* quit stops batch mode from running the analysis a second time, which d_cosim
* cannot do.
quit
.endc
.end
