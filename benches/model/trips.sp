Comparator trip points with both comparators on one OUT, held by the amplifier
* Two copies of the column in a hold phase, one with OUT about VRCH and one
* about VRCL. Both comparators and the over-range detector sit on each OUT and
* are strobed together, so each trip point includes the other comparator's kick.
*
* The search runs in one transient, because an operating point of the column
* costs as much as several strobes. After each strobe a charge pump on SUM
* moves OUT up if the comparator said 0 and down if it said 1, by about 25 mV
* first and then by 0.55 of the step before, so that a later step can make up
* for one that fell a little short. OUT then settles for 100 ns before the next
* strobe, because a level still moving at the strobe shifts the decision by
* about a millivolt.
.include ../../cells/boucla_adc.spice
.param runs=9 t_cycle=150n t_first=10n t_strobe=20n
.csparam runs={runs}
.csparam t_cycle={t_cycle}
.csparam t_first={t_first}
.csparam t_strobe={t_strobe}

.subckt trip_case avdd dvdd vss level pump strobe_in comp_hi comp_lo comp_ov decision
vvrh vrh_source vss 2.2
rvrh vrh_source vrh 100
vvrl vrl_source vss 1.4
rvrl vrl_source vrl 100
vvsum vsum_source vss 0.4
rvsum vsum_source vsum 100
vvin vin_source vss 1.8
rvin vin_source vin 2k

* Hold phase, C2 and C1 on OUT and sd1 floating
* The static controls come from sources through 50 ohm, as in amp_dc, and the
* strobe through the controller's output buffer.
xadc avdd dvdd vss vin vrh vrl vsum on off on on off off off off off off off off strobe
+ comp_hi comp_lo comp_ov boucla_adc
von on_source vss {vddd}
ron on_source on 50
voff off_source vss 0
roff off_source off 50
xbstrobe strobe_in vss vss dvdd dvdd strobe sky130_fd_sc_hd__buf_2
cw_strobe strobe vss 20f

* Servo on SUM, in the operating point only
* It sets the charge on SUM so that OUT starts at its tap. Its swing is bounded
* about VSUM, and it is off in the transient, where SUM holds its charge as in
* the column. At 1 nS every stepping method failed for 6 of 30 mismatch samples,
* and the transient operating point that ngspice falls back on left SUM near
* 1 V and OUT at ground. At 1 uS it converges, and at the solution it carries
* only what leaks off SUM.
bservo vss xadc.sum i='time > 0 ? 0 : 1e-6 * (v(vsum) + 0.5*tanh(200*(v(xadc.out) - v(level))) - v(xadc.sum))'

* Charge pump on SUM
* Charge into SUM moves OUT down by that charge over C2. pump is the size of
* each step and the decision gives its sign.
bpump vss xadc.sum i='v(pump) * (2 * v(decision) / {vddd} - 1)'
.ends trip_case

* Supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* Strobe, t_strobe wide once a cycle
* The controller's strobe is one 50 ns clock wide. The latch decides within a
* few ns of the rising edge, so 20 ns still puts the falling edge and its kick
* well after the decision.
vstrobe strobe_in 0 pulse(0 {vddd} {t_first} 1n 1n {t_strobe - 1n} {t_cycle})

* Pump steps, each after the strobe has fallen and the decision is latched
* 20 ns of 2.5 uA is 50 fC, which moves OUT by about 25 mV on C2's 2 pF, so the
* steps reach about 55 mV from the tap in all, well past any seed's offset. The first strobe
* only warms the latches up and moves nothing. Straight after the operating
* point a comparator decided 1 mV away from where it decides after a strobe
* (ff, no mismatch), and every strobe in the column follows another.
.param t_pump=20n i_step=2.5u
.param p1={t_first + t_cycle + t_strobe + 2n}
vpump pump 0 pwl(0 0
+ {p1+0*t_cycle} 0 {p1+0*t_cycle+1n} {i_step*1} {p1+0*t_cycle+t_pump} {i_step*1} {p1+0*t_cycle+t_pump+1n} 0
+ {p1+1*t_cycle} 0 {p1+1*t_cycle+1n} {i_step*0.55} {p1+1*t_cycle+t_pump} {i_step*0.55} {p1+1*t_cycle+t_pump+1n} 0
+ {p1+2*t_cycle} 0 {p1+2*t_cycle+1n} {i_step*0.3025} {p1+2*t_cycle+t_pump} {i_step*0.3025} {p1+2*t_cycle+t_pump+1n} 0
+ {p1+3*t_cycle} 0 {p1+3*t_cycle+1n} {i_step*0.166375} {p1+3*t_cycle+t_pump} {i_step*0.166375} {p1+3*t_cycle+t_pump+1n} 0
+ {p1+4*t_cycle} 0 {p1+4*t_cycle+1n} {i_step*0.0915063} {p1+4*t_cycle+t_pump} {i_step*0.0915063} {p1+4*t_cycle+t_pump+1n} 0
+ {p1+5*t_cycle} 0 {p1+5*t_cycle+1n} {i_step*0.0503284} {p1+5*t_cycle+t_pump} {i_step*0.0503284} {p1+5*t_cycle+t_pump+1n} 0
+ {p1+6*t_cycle} 0 {p1+6*t_cycle+1n} {i_step*0.0276806} {p1+6*t_cycle+t_pump} {i_step*0.0276806} {p1+6*t_cycle+t_pump+1n} 0
+ {p1+7*t_cycle} 0 {p1+7*t_cycle+1n} {i_step*0.0152244} {p1+7*t_cycle+t_pump} {i_step*0.0152244} {p1+7*t_cycle+t_pump+1n} 0)

* Cases, each comparator output loaded by a controller input
* Each search starts at its nominal tap, and the levels are printed from it.
vhigh_level high_level 0 1.9
vlow_level low_level 0 1.7
xhigh avdd dvdd 0 high_level pump strobe_in high_hi high_lo high_ov high_hi trip_case
xlow avdd dvdd 0 low_level pump strobe_in low_hi low_lo low_ov low_lo trip_case
xloadhighhi high_hi 0 0 dvdd dvdd high_hi_load sky130_fd_sc_hd__buf_1
xloadhighlo high_lo 0 0 dvdd dvdd high_lo_load sky130_fd_sc_hd__buf_1
xloadhighov high_ov 0 0 dvdd dvdd high_ov_load sky130_fd_sc_hd__buf_1
xloadlowhi low_hi 0 0 dvdd dvdd low_hi_load sky130_fd_sc_hd__buf_1
xloadlowlo low_lo 0 0 dvdd dvdd low_lo_load sky130_fd_sc_hd__buf_1
xloadlowov low_ov 0 0 dvdd dvdd low_ov_load sky130_fd_sc_hd__buf_1

* sd1 starts at VSUM, where s1v left it
.ic v(xhigh.xadc.xdac.sd1)=0.4 v(xlow.xadc.xdac.sd1)=0.4

* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15
* Looser than the configuration's 1e-4, which took twice the CPU. At ss and ff,
* nominal and two seeds each, the levels read before each strobe moved by 7 uV
* at most and the trip points by 7 uV, or by 0.29 mV where one decision in the
* last step of the search fell the other way, inside the search's own bracket.
.options reltol=1e-3

.control
set num_threads=1
save v(dvdd) v(high_hi) v(low_lo) v(xhigh.xadc.out) v(xlow.xadc.out)
let t_stop = t_first + (runs + 1) * t_cycle
tran 0.1n $&t_stop 0 5n

* Each run is one strobe: OUT just before it rises, in mV from the tap, and the
* decision from just before its falling edge, where the controller takes it,
* until just before the next strobe. A decision that is not clean there is -1.
meas tran logic find v(dvdd) at=5n
let run = 0
while run lt runs
  let t_read = t_first + (run + 1) * t_cycle - 1n
  let t_from = t_first + (run + 1) * t_cycle + t_strobe - 1n
  let t_to = t_first + (run + 2) * t_cycle - 2n
  meas tran high_out find v(xhigh.xadc.out) at=$&t_read
  meas tran low_out find v(xlow.xadc.out) at=$&t_read
  meas tran high_least min v(high_hi) from=$&t_from to=$&t_to
  meas tran high_most max v(high_hi) from=$&t_from to=$&t_to
  meas tran low_least min v(low_lo) from=$&t_from to=$&t_to
  meas tran low_most max v(low_lo) from=$&t_from to=$&t_to
  let high_mv = (high_out - 1.9) * 1e3
  let low_mv = (low_out - 1.7) * 1e3
  let high_decision = -1
  if high_least gt 0.8 * logic
    let high_decision = 1
  end
  if high_most lt 0.2 * logic
    let high_decision = 0
  end
  let low_decision = -1
  if low_least gt 0.8 * logic
    let low_decision = 1
  end
  if low_most lt 0.2 * logic
    let low_decision = 0
  end
  echo "run $&run: comp_hi at $&high_mv mV gives $&high_decision, comp_lo at $&low_mv mV gives $&low_decision"
  let run = run + 1
end
.endc

.end
