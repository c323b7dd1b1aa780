Residue amplifier input-referred offset in the amplify configuration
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
xcomp_ov avdd dvdd 0 avdd 0 out vrh vbn comp_ov boucla_ovr

* wiring between blocks, as in boucla_adc
cw_out out 0 15f
cw_bias vbp 0 5f
cw_biasc vbpc 0 5f
cw_biasnc vbnc 0 5f
cw_biasn vbn 0 5f

* check source, 0 V in the measurement
vcheck inp vsum dc 0

* OUT held at VRM, SUM searched
* The array holds SUM only by charge, so no DC loop closes around the amplifier.
* OUT is held at VRM and SUM is moved against VSUM until the holding source
* carries no current. The amplifier then drives OUT and its loads alone, and
* SUM stands where the closed loop would hold it. A servo from OUT to SUM needs
* about 1500 Newton iterations an operating point under signoff's hsa mode,
* against about 200 here.
vhold out 0 1.8
vsearch sum vsum dc 0

* Under the hsa mode plain Newton never converges in this deck, not even in a DC
* sweep from the solution 1 mV away, and gmin stepping finds every point. So
* each operating point goes straight to gmin stepping.
.options noopiter

* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15

.control
set num_threads=1
let failed = 0

* secant search on the holding current, at most six steps
* Every vector is made here, before the first analysis, so that each later
* operating point's plot sees and updates the same one.
let x_old = 0
let x_new = 5m
let x_next = 0
let x_check = 0
let current_old = 0
let current_new = 0
let slope = 0
let step = 1
let points = 0
let tail_ua = 0
let offset = 0
let moved = 0
alter vsearch dc = 0
op
let current_old = i(vhold)
let tail_ua = abs(@m.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
echo "tail_ua = $&tail_ua"
if not (tail_ua > 1)
  echo "the amplifier's tail carries no current"
  let failed = 1
end
while points < 6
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
    let points = 6
  end
end
if not (step < 10u)
  echo "the search still moved SUM by $&step V after six steps"
  let failed = 1
end

* offset, as SUM's distance from VSUM with OUT at VRM
* Positive means that the amplifier holds SUM above VSUM.
let offset = x_new * 1e3

* known answer
* 5 mV in series with the amplifier's VSUM input must move the reading by 5 mV,
* so with SUM moved as far the current into OUT must stay near zero.
alter vcheck dc = 5m
let x_check = x_new + 5m
alter vsearch dc = $&x_check
op
let moved = 5 - i(vhold) / slope * 1e3
echo "check_moved_mv = $&moved"
if not (abs(moved - 5) < 0.05)
  echo "5 mV at the input moved the reading by $&moved mV"
  let failed = 1
end

if failed = 0
  echo "offset_mv = $&offset"
end
.endc
.end
