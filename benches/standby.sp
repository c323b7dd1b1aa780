Column supply and reference currents while powered down, array parked
.param vdd=3.3 vddd=1.8
.include ../cells/boucla_adc.spice

* gmin as in every deck that holds the array. The default of 1e-12 S adds
* about 0.3 nA of false leakage from AVDD at tt.
.options gmin=1e-15

* With the default trapezoidal rule the supply current rang from step to step by
* about 2 uA around a mean of 0.1 uA. Gear integration does not ring.
.options method=gear

* Times
* One strobe sets both comparator latches, as the last conversion would have.
* en falls at t_down, one clock after the array was parked, and the currents
* are averaged over two windows at the end, which must agree.
.param t_strobe=200n t_down=1u t_early=11u t_late=16u t_end=21u
.csparam t_early={t_early}
.csparam t_late={t_late}
.csparam t_end={t_end}

* supplies
* The column's DVDD is read through a source of its own, apart from the
* drivers and loads.
vavdd avdd 0 {vdd}
vlogic dvdd 0 {vddd}
vdvdd dvdd_column dvdd 0

* references and input
vvrh vrh_source 0 2.2
rvrh vrh_source vrh 100
vvrl vrl_source 0 1.4
rvrl vrl_source vrl 100
vvsum vsum_source 0 0.4
rvsum vsum_source vsum 100
vvin vin_source 0 1.8
rvin vin_source vin 2k

* column
xadc avdd dvdd_column 0 vin vrh vrl vsum en smp fb s1o s1s s1v rst pre ahi alo bhi blo strobe
+ comp_hi comp_lo comp_ov boucla_adc

* parked array
* rst and s1v hold SUM and sd1 at VSUM, alo and blo the C1 gate lines at VRL,
* and s1o and fb join OUT and C2's gate line to them.
vhigh high_in 0 {vddd}
vlow low_in 0 0
ven en_in 0 pwl(0 {vddd} {t_down} {vddd} {t_down+1n} 0)
vstrobe strobe_in 0 pwl(0 0 {t_strobe} 0 {t_strobe+1n} {vddd} {t_strobe+50n} {vddd} {t_strobe+51n} 0)
xbrst high_in 0 0 dvdd dvdd rst sky130_fd_sc_hd__buf_2
xbs1v high_in 0 0 dvdd dvdd s1v sky130_fd_sc_hd__buf_2
xbs1o high_in 0 0 dvdd dvdd s1o sky130_fd_sc_hd__buf_2
xbfb high_in 0 0 dvdd dvdd fb sky130_fd_sc_hd__buf_2
xbalo high_in 0 0 dvdd dvdd alo sky130_fd_sc_hd__buf_2
xbblo high_in 0 0 dvdd dvdd blo sky130_fd_sc_hd__buf_2
xbsmp low_in 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
xbs1s low_in 0 0 dvdd dvdd s1s sky130_fd_sc_hd__buf_2
xbpre low_in 0 0 dvdd dvdd pre sky130_fd_sc_hd__buf_2
xbahi low_in 0 0 dvdd dvdd ahi sky130_fd_sc_hd__buf_2
xbbhi low_in 0 0 dvdd dvdd bhi sky130_fd_sc_hd__buf_2
xbstrobe strobe_in 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xben en_in 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_2

* comparator loads
xloadhi comp_hi 0 0 dvdd dvdd comp_hi_load sky130_fd_sc_hd__buf_1
xloadlo comp_lo 0 0 dvdd dvdd comp_lo_load sky130_fd_sc_hd__buf_1
xloadov comp_ov 0 0 dvdd dvdd comp_ov_load sky130_fd_sc_hd__buf_1

* power control alone
* A second boucla_power on the same en and an AVDD source of its own shows the
* share of i_avdd that the power control draws.
vpower avdd_power 0 {vdd}
xpower_alone avdd_power dvdd 0 en run_alone runb_alone hold_alone boucla_power

.save i(vavdd) i(vdvdd) i(vvrh) i(vvrl) i(vvsum) i(vvin) i(vpower)

.control
set num_threads=1
tran 100n $&t_end

* Average current drawn from each source over both windows, in nA
* A column still settling moves between them by more than 1 % and 1 nA, and
* then gives no figure.
let moving = 0
let total = 0
foreach source avdd vrh vrl vsum vin dvdd power
  meas tran early_{$source} avg i(v{$source}) from=$&t_early to=$&t_late
  meas tran late_{$source} avg i(v{$source}) from=$&t_late to=$&t_end
  let early_na = -1e9 * early_{$source}
  let late_na = -1e9 * late_{$source}
  echo "source $source: $&early_na nA early, $&late_na nA late"
  if abs(late_na - early_na) gt 1 + 0.01 * abs(late_na)
    echo "source $source: still moving, so i_{$source}_na is left out"
    let moving = moving + 1
  else
    echo "i_{$source}_na = $&late_na"
  end
end

if moving eq 0
  let total = abs(late_avdd) + abs(late_vrh) + abs(late_vrl) + abs(late_vsum)
  let current_ua = 1e6 * total
  echo "current_ua = $&current_ua"
end
.endc
.end
