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
xbias avdd 0 vbp vbpc vbnc vbn boucla_bias
xamp avdd 0 inp sum out vbp vbpc vbnc vbn boucla_amp
xdac avdd dvdd 0 vin vrh vrl vsum sum out low fb low s1s low low low ahi low low blo boucla_capdac
xladder vrh vrl vrch vrcl 0 boucla_ladder
xcomp_hi avdd dvdd 0 out vrch strobe comp_hi boucla_comp
xcomp_lo avdd dvdd 0 out vrcl strobe comp_lo boucla_comp
xcomp_ov avdd dvdd 0 out_ov vrh vbn comp_ov boucla_ovr
* The over-range detector's input current must not load OUT at VRH.
vsense_ov out out_ov dc 0

* wiring between blocks, as in boucla_adc
cw_out out 0 15f
cw_bias vbp 0 5f
cw_biasc vbpc 0 5f
cw_biasnc vbnc 0 5f
cw_biasn vbn 0 5f

* probe and servo
* The servo sets OUT through 1 Gohm into 1 F on SUM, so at 1 Hz the loop is
* open and the gain is v(out) / v(inp, inn).
vprobe vsum inp dc 0 ac 1
* The servo's swing is bounded to 0.5 V about VSUM, so that Newton cannot drive SUM
* far below ground and forward-bias the array's junctions.
vlevel level 0 1.8
eservo servo 0 vol='v(vsum) + 0.5*tanh(200*(v(out) - v(level)))'
rservo servo sum 1g
cservo sum 0 1

* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15

.control
set num_threads=1
compose levels values 1.4 1.5 1.6 1.8 2.0 2.1 2.2
let worst = 1000
let failed = 0
let index = 0
foreach tag 1p4 1p5 1p6 1p8 2p0 2p1 2p2
  let target = levels[index]
  alter vlevel dc = $&target
  op
  if index = 6
    let ovr_input_na = abs(i(vsense_ov)) * 1e9
    echo "ovr_input_na = $&ovr_input_na"
  end
  let error = abs(v(out) - target)
  if not (error < 2m)
    echo "servo missed OUT = $&target by $&error V"
    let failed = failed + 1
  end
  ac lin 1 1 1
  let gain = real(db(v(out) / (v(inp) - v(sum))))
  echo "gain_{$tag}_db = $&gain"
  if gain > 0
    if gain < worst
      let worst = gain
    end
  else
    let failed = failed + 1
  end
  let index = index + 1
end

* input-pair transconductance at OUT = 1.8 V, for the settling budget
alter vlevel dc = 1.8
op
let pair_gm_us = @m.xamp.xin2.msky130_fd_pr__pfet_g5v0d10v5[gm] * 1e6
echo "pair_gm_us = $&pair_gm_us"

if failed = 0
  echo "gain_min_db = $&worst"
end
.endc
.end
