Residue amplifier open-loop DC gain across the output range
.param vdd=3.3 vddd=1.8

* supplies and references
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

* amplify phase, D = 1
vfb fb_source 0 {vddd}
rfb fb_source fb 50
vs1s s1s_source 0 {vddd}
rs1s s1s_source s1s 50
vahi ahi_source 0 {vddd}
rahi ahi_source ahi 50
vblo blo_source 0 {vddd}
rblo blo_source blo 50
vlow low_source 0 0
rlow low_source low 50
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 50

* column
xbias avdd 0 avdd 0 vbp vbpc vbnc vbn boucla_bias
xamp avdd 0 inp sum out vbp vbpc vbnc vbn boucla_amp
xdac avdd dvdd 0 0 vin vrh vrl vsum sum out low fb low s1s low low low ahi low low blo boucla_capdac
xladder vrh vrl vrch vrcl avdd 0 0 boucla_ladder
xcomp_hi avdd dvdd 0 0 0 out vrch strobe comp_hi boucla_comp
xcomp_lo avdd dvdd 0 0 0 out vrcl strobe comp_lo boucla_comp
xcomp_ov avdd dvdd 0 avdd 0 out_ov vrh vbn comp_ov boucla_ovr
* The over-range detector's input current must not load OUT at VRH.
vsense_ov out out_ov dc 0

* wiring between blocks, as in boucla_adc
cw_out out 0 15f
cw_bias vbp 0 5f
cw_biasc vbpc 0 5f
cw_biasnc vbnc 0 5f
cw_biasn vbn 0 5f

* probe, hold and search
* OUT is held at each level by a source, and SUM is moved against VSUM until
* that source carries no current, so the amplifier drives OUT and its loads
* alone. A servo from OUT to SUM found a false solution with OUT at the rail at
* 1.4 V, tt. The gain is then the pair's transconductance into OUT over the
* output conductance, each the real part of the holding current at 1 Hz.
vprobe vsum inp dc 0 ac 0
vhold out 0 dc 1.8 ac 0
vsearch sum vsum dc 0

* Under signoff's hsa mode plain Newton does not converge here, and gmin
* stepping finds every point, so each operating point goes straight to it.
.options noopiter

* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15

.control
set num_threads=1
compose levels values 1.4 1.5 1.6 1.8 2.0 2.1 2.2
let worst = 1000
let failed = 0
let index = 0

* Every vector is made before the first analysis, so that each later plot
* reads and updates the same one.
let target = 0
let x_old = 0
let x_new = 0
let x_next = 0
let current_old = 0
let current_new = 0
let slope = 0
let step = 1
let points = 0
let transconductance = 0
let conductance = 0
let conductance_dc = 0
let current_moved = 0
let target_moved = 0
let mismatch = 0
let gain = 0
let ovr_input_na = 0
let pair_gm_us = 0

foreach tag 1p4 1p5 1p6 1p8 2p0 2p1 2p2
  let target = levels[index]
  alter vhold dc = $&target

  * secant search on the holding current, at most eight steps
  let x_old = 0
  let x_new = 5m
  let step = 1
  let points = 0
  alter vsearch dc = 0
  op
  let current_old = i(vhold)
  while points < 8
    alter vsearch dc = $&x_new
    op
    let current_new = i(vhold)
    let slope = (current_new - current_old) / (x_new - x_old)
    let x_next = x_new - current_new / slope
    let step = abs(x_next - x_new)
    let x_old = x_new
    let current_old = current_new
    let x_new = x_next
    let points = points + 1
    if step < 10u
      let points = 8
    end
  end
  alter vsearch dc = $&x_new
  let target_moved = target + 10m
  alter vhold dc = $&target_moved
  op
  let current_moved = i(vhold)
  alter vhold dc = $&target
  op
  let conductance_dc = (i(vhold) - current_moved) / 10m
  if not (step < 10u)
    echo "the search at OUT = $&target V still moved SUM by $&step V"
    let failed = failed + 1
  end
  if index = 3
    let pair_gm_us = @m.xamp.xin2.msky130_fd_pr__pfet_g5v0d10v5[gm] * 1e6
  end
  if index = 6
    let ovr_input_na = abs(i(vsense_ov)) * 1e9
  end

  * transconductance into the held OUT per volt across the inputs, then the
  * conductance that OUT presents
  alter vprobe ac = 1
  alter vhold ac = 0
  ac lin 1 1 1
  let transconductance = real(i(vhold)) / real(v(inp) - v(sum))
  alter vprobe ac = 0
  alter vhold ac = 1
  ac lin 1 1 1
  let conductance = -real(i(vhold))
  alter vhold ac = 0

  * known answers
  * The search's slope is the DC transconductance with its sign turned, and
  * 10 mV on OUT gives the DC output conductance. Either differing from the
  * 1 Hz figure means that the gain is not the amplifier's.
  let mismatch = abs(-slope / transconductance - 1)
  if mismatch > 0.02
    echo "DC and 1 Hz transconductance at OUT = $&target V differ by $&mismatch"
    let failed = failed + 1
  end
  let mismatch = abs(conductance_dc / conductance - 1)
  if mismatch > 0.1
    echo "DC and 1 Hz output conductance at OUT = $&target V differ by $&mismatch"
    let failed = failed + 1
  end

  * A sign that is not positive means a swapped input or a wrong loop.
  if transconductance > 0
    if conductance > 0
      let gain = db(transconductance / conductance)
      echo "gain_{$tag}_db = $&gain"
      if gain < worst
        let worst = gain
      end
    else
      echo "output conductance at OUT = $&target V is not positive"
      let failed = failed + 1
    end
  else
    echo "transconductance at OUT = $&target V is not positive"
    let failed = failed + 1
  end
  let index = index + 1
end

echo "ovr_input_na = $&ovr_input_na"
echo "pair_gm_us = $&pair_gm_us"
if failed = 0
  echo "gain_min_db = $&worst"
end
.endc
.end
