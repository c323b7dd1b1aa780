Boucla comparator trip points against VRM +/- 100 mV, ladder included
.param vdd=3.3 vddd=1.8
* Halvings of the +/- 100 mV search window
* Ten leave each trip point within 0.1 mV. Finer halvings only follow the
* simulator, because a largest step of 0.5 ns in place of 0.1 ns moved trip
* points by 0.05 mV.
.param halvings=10
.csparam halvings={halvings}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* references and ladder
vvrh vrh_source 0 2.2
rvrh vrh_source vrh 100
vvrl vrl_source 0 1.4
rvrl vrl_source vrl 100
xladder vrh vrl vrch vrcl avdd 0 0 boucla_ladder

* inputs
* Each input is a fixed level plus a step source that the search below alters. The 2 kohm
* and 1 pF stand in for the amplifier output in the hold phase, with C1 switched away.
vhigh_base high_base 0 1.9
vhigh_step high_source high_base 0
rhigh high_source in_high 2k
chigh in_high 0 1p
vlow_base low_base 0 1.7
vlow_step low_source low_base 0
rlow low_source in_low 2k
clow in_low 0 1p

* strobe
* One clock of the 20 MHz controller, from 10 ns to 60 ns
vstrobe strobe_source 0 pulse(0 {vddd} 10n 1n 1n 49n 200n)
rstrobe strobe_source strobe 50

* comparators
xhigh avdd dvdd 0 0 0 in_high vrch strobe out_high boucla_comp
xlow avdd dvdd 0 0 0 in_low vrcl strobe out_low boucla_comp

* controller inputs
* about 40 um of metal 1 to each controller input
cw_out_high out_high 0 5f
cw_out_low out_low 0 5f
xload_high out_high 0 0 dvdd dvdd load_high sky130_fd_sc_hd__buf_2
xload_low out_low 0 0 dvdd dvdd load_low sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set numdgt=10
save v(dvdd) v(out_high) v(out_low)

* search state: both windows are +/- 100 mV around their taps
let high_below = -0.1
let high_above = 0.1
let low_below = -0.1
let low_above = 0.1
let high_bad = 0
let low_bad = 0

* Runs 0 and 1 put each input at the bottom and then the top of its window, and must give
* 0 and 1. The next runs halve the windows, 10 of them down to 0.2 mV.
let run = 0
while run lt halvings + 2
  if run eq 0
    let high_step = high_below
    let low_step = low_below
  else
    if run eq 1
      let high_step = high_above
      let low_step = low_above
    else
      let high_step = (high_below + high_above) / 2
      let low_step = (low_below + low_above) / 2
    end
  end
  alter vhigh_step dc = $&high_step
  alter vlow_step dc = $&low_step
  tran 0.1n 100n 0 0.5n

  * The decision must be clean from just before the strobe's falling edge, where the
  * controller takes it, until 40 ns later.
  meas tran logic find v(dvdd) at=5n
  meas tran high_least min v(out_high) from=59n to=99n
  meas tran high_most max v(out_high) from=59n to=99n
  meas tran low_least min v(out_low) from=59n to=99n
  meas tran low_most max v(out_low) from=59n to=99n
  let high_one = high_least gt 0.8 * logic
  let high_zero = high_most lt 0.2 * logic
  let low_one = low_least gt 0.8 * logic
  let low_zero = low_most lt 0.2 * logic
  if (high_one eq 0) and (high_zero eq 0)
    let high_bad = 1
  end
  if (low_one eq 0) and (low_zero eq 0)
    let low_bad = 1
  end

  if run eq 0
    if high_one
      let high_bad = 1
    end
    if low_one
      let low_bad = 1
    end
  end
  if run eq 1
    if high_zero
      let high_bad = 1
    end
    if low_zero
      let low_bad = 1
    end
  end
  if run gt 1
    if high_one
      let high_above = high_step
    else
      let high_below = high_step
    end
    if low_one
      let low_above = low_step
    else
      let low_below = low_step
    end
  end
  echo "run $&run: high input $&high_step V from its tap gives $&high_one, low input $&low_step V gives $&low_one"
  let run = run + 1
end

* trip points against the ideal taps, in mV
let offset_high = 500 * (high_below + high_above)
let offset_low = 500 * (low_below + low_above)
if high_bad eq 0
  echo "offset_hi_mv = $&offset_high"
else
  echo "the high comparator gave no clean decision, so offset_hi_mv is left out"
end
if low_bad eq 0
  echo "offset_lo_mv = $&offset_low"
else
  echo "the low comparator gave no clean decision, so offset_lo_mv is left out"
end
.endc

.end
