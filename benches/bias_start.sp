Bias generator start-up from a fast supply ramp and from the zero-current state
.param vdd=3.3 vddd=1.8
.param t_ramp=1u

* bias and the blocks it feeds, amplifier inputs at VSUM
.subckt start_case supply logic vss
rsupply supply avdd 10
rlogic logic dvdd 10
vvsum vsum_source vss 0.4
rvsum vsum_source vsum 100
vvrh vrh_source vss 2.2
rvrh vrh_source vrh 100
xbias avdd vss avdd vss vbp vbpc vbnc vbn boucla_bias
xamp avdd vss vsum vsum out vbp vbpc vbnc vbn boucla_amp
xovr avdd dvdd vss avdd vss out vrh vbn over boucla_ovr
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

* cases
* xramp starts with every node at zero and its supply ramping in 1 us.
* xheld starts with its supply up and the core in the state where no current
* flows: vbp and vbpc at AVDD, vbn and vbnc at VSS. A beta multiplier can sit
* there for good, so only the start-up circuit can take it out.
xramp ramp ramp_logic 0 start_case
xheld steady steady_logic 0 start_case
.ic v(xheld.avdd)={vdd} v(xheld.dvdd)={vddd} v(xheld.vbp)={vdd} v(xheld.vbpc)={vdd} v(xheld.vbn)=0 v(xheld.vbnc)=0

.save v(xramp.avdd) v(xheld.avdd)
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

.control
set num_threads=1
tran 10n 80u 0 10n uic

let window = time[length(time) - 1]
let points = length(time)
let worst = -1
let failed = 0

foreach case ramp held
  * supply at 90 %
  * The held case starts there, so its time counts from zero.
  let supply = v(x{$case}.avdd)
  let target = 0.9 * supply[points - 1]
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
    echo "case $case: the supply never reached 90 %"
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
  end

  if stuck = 1
    let settled = window
  end
  let start = (settled - t90) / 1u
  let t90_us = t90 / 1u
  echo "supply_90_{$case}_us = $&t90_us"
  echo "start_{$case}_us = $&start"
  if start > worst
    let worst = start
  end
end

if failed = 0
  echo "start_us = $&worst"
end
.endc
.end
