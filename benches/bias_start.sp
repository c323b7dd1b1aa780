Bias generator start-up from a fast supply ramp, from the zero-current state and from power-down
.param vdd=3.3 vddd=1.8
.param t_ramp=1u
.param t_wake=5u

* bias and the blocks it feeds, amplifier inputs at VSUM
.subckt start_case avdd dvdd vss run runb
vvsum vsum_source vss 0.4
rvsum vsum_source vsum 100
vvrh vrh_source vss 2.2
rvrh vrh_source vrh 100
xbias avdd vss run runb vbp vbpc vbnc vbn boucla_bias
xamp avdd vss vsum vsum out vbp vbpc vbnc vbn boucla_amp
xovr avdd dvdd vss run runb out vrh vbn over boucla_ovr
xload over vss vss dvdd dvdd over_load sky130_fd_sc_hd__buf_1
cw_bias vbp vss 5f
cw_biasc vbpc vss 5f
cw_biasnc vbnc vss 5f
cw_biasn vbn vss 5f
.ends start_case

* supplies
vramp ramp 0 pwl(0 0 {t_ramp} {vdd})
vramp_logic ramp_logic 0 pwl(0 0 {t_ramp} {vddd})
vsteady steady 0 {vdd}
vsteady_logic steady_logic 0 {vddd}

* cold ramp
* Every node starts at zero and the supply ramps in 1 us.
rramp ramp avdd_ramp 10
rramp_logic ramp_logic dvdd_ramp 10
xramp avdd_ramp dvdd_ramp 0 avdd_ramp 0 start_case

* held
* The supply is up and the core starts in the state where no current flows:
* vbp and vbpc at AVDD, vbn and vbnc at VSS. A beta multiplier can sit there
* for good, so only the start-up circuit can take it out.
rheld steady avdd_held 10
rheld_logic steady_logic dvdd_held 10
xheld avdd_held dvdd_held 0 avdd_held 0 start_case
.ic v(avdd_held)={vdd} v(dvdd_held)={vddd} v(xheld.vbp)={vdd} v(xheld.vbpc)={vdd} v(xheld.vbn)=0 v(xheld.vbnc)=0

* woken
* Supplies up from zero with en low, so the column's own holds set the state
* it wakes from. en rises at t_wake. The ladder is here for its switch's gate
* on runb, the largest load on that line.
rwoken steady avdd_woken 10
rwoken_logic steady_logic dvdd_woken 10
ven en_in 0 pwl(0 0 {t_wake} 0 {t_wake+1n} {vddd})
xben en_in 0 0 dvdd_woken dvdd_woken en sky130_fd_sc_hd__buf_2
xpower avdd_woken dvdd_woken 0 en run runb hold boucla_power
xwoken avdd_woken dvdd_woken 0 run runb start_case
vvrh_woken vrh_woken_source 0 2.2
rvrh_woken vrh_woken_source vrh_woken 100
vvrl_woken vrl_woken_source 0 1.4
rvrl_woken vrl_woken_source vrl_woken 100
xladder vrh_woken vrl_woken vrch vrcl avdd_woken 0 runb boucla_ladder
cw_run run 0 15f
cw_runb runb 0 15f
cw_hold hold 0 15f

.save v(avdd_ramp) v(avdd_held) v(avdd_woken) v(en)
.save @m.xramp.xbias.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xramp.xbias.xp2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xramp.xbias.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xramp.xbias.xn3.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xramp.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xramp.xamp.xsink1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xramp.xovr.xtail.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xheld.xbias.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xheld.xbias.xp2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xheld.xbias.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xheld.xbias.xn3.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xheld.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xheld.xamp.xsink1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xheld.xovr.xtail.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xwoken.xbias.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xwoken.xbias.xp2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xwoken.xbias.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xwoken.xbias.xn3.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xwoken.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xwoken.xamp.xsink1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xwoken.xovr.xtail.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
tran 10n 80u 0 10n uic

let window = time[length(time) - 1]
let points = length(time)
let worst = -1
let failed = 0

foreach case ramp held woken
  strcmp compared $case woken
  * start of the count
  * The ramp counts from its supply at 90 %, the held case from zero, and the
  * woken case from en crossing half of DVDD.
  if $compared = 0
    let supply = v(en)
    let target = 0.5 * supply[points - 1]
  else
    let supply = v(avdd_{$case})
    let target = 0.9 * supply[points - 1]
  end
  let k = 0
  let t90 = -1
  while k < points
    if supply[k] ge target
      let t90 = time[k]
      let k = points
    end
    let k = k + 1
  end
  if t90 lt 0
    echo "case $case: the supply or enable never reached its threshold"
    let failed = failed + 1
    let t90 = 0
  end

  * Each branch of boucla_bias, and the tails and sink that the amplifier and
  * the over-range detector take from it, must stay within 5 % of its value at
  * the end of the window. A current still under 1 uA there means that the core
  * never started, and the case then reads the window's length.
  let core_left = abs(@m.x{$case}.xbias.xp1.msky130_fd_pr__pfet_g5v0d10v5[id])
  let core_right = abs(@m.x{$case}.xbias.xp2.msky130_fd_pr__pfet_g5v0d10v5[id])
  let ncascode = abs(@m.x{$case}.xbias.xp3.msky130_fd_pr__pfet_g5v0d10v5[id])
  let pcascode = abs(@m.x{$case}.xbias.xn3.msky130_fd_pr__nfet_g5v0d10v5[id])
  let amp_tail = abs(@m.x{$case}.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[id])
  let amp_sink = abs(@m.x{$case}.xamp.xsink1.msky130_fd_pr__nfet_g5v0d10v5[id])
  let detector_tail = abs(@m.x{$case}.xovr.xtail.msky130_fd_pr__nfet_g5v0d10v5[id])
  let settled = 0
  let stuck = 0
  let leftover = 0
  foreach branch core_left core_right ncascode pcascode amp_tail amp_sink detector_tail
    let current = $branch
    let final = current[points - 1]
    let final_ua = final * 1e6
    echo "final_{$case}_{$branch}_ua = $&final_ua"
    if final lt 1u
      echo "case $case: $branch did not start"
      let stuck = 1
    end
    let k = points - 1
    let last = 0
    while k > 0
      if abs(current[k] - final) > 0.05 * final
        let last = time[k]
        let k = 0
      end
      let k = k - 1
    end
    if last > settled
      let settled = last
    end

    * powered down before the wake
    * The woken case only counts if every branch had stopped before en rose.
    if ($compared = 0) and (final ge 1u)
      let k = 0
      while time[k] lt t90 - 100n
        let k = k + 1
      end
      let before = current[k] / final
      if before > leftover
        let leftover = before
      end
    end
  end

  let valid = 1
  if $compared = 0
    let leftover_pct = 100 * leftover
    echo "largest bias current before the wake, woken case: $&leftover_pct % of its final value"
    if leftover gt 0.01
      echo "case woken: the core was not powered down before en rose, so start_woken_us is left out"
      let failed = failed + 1
      let valid = 0
    end
  end

  if stuck = 1
    let settled = window
  end
  let start = (settled - t90) / 1u
  let t90_us = t90 / 1u
  if $compared = 0
    echo "wake_at_us = $&t90_us"
  else
    echo "supply_90_{$case}_us = $&t90_us"
  end
  if valid = 1
    echo "start_{$case}_us = $&start"
  end
  if start > worst
    let worst = start
  end
end

if failed = 0
  echo "start_us = $&worst"
end
.endc
.end
