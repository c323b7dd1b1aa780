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
xbias avdd 0 vbp vbpc vbnc vbn boucla_bias
xamp avdd 0 inp sum out vbp vbpc vbnc vbn boucla_amp
xdac avdd dvdd 0 vin vrh vrl vsum sum out low fb low s1s low low low ahi low low blo boucla_capdac
xladder vrh vrl vrch vrcl 0 boucla_ladder
xcomp_hi avdd dvdd 0 out vrch strobe comp_hi boucla_comp
xcomp_lo avdd dvdd 0 out vrcl strobe comp_lo boucla_comp
xcomp_ov avdd dvdd 0 out vrh vbn comp_ov boucla_ovr

* wiring between blocks, as in boucla_adc
cw_out out 0 15f
cw_bias vbp 0 5f
cw_biasc vbpc 0 5f
cw_biasnc vbnc 0 5f
cw_biasn vbn 0 5f

* check source, 0 V in the measurement
vcheck inp vsum dc 0

* DC servo
* The array holds SUM only by charge, so at DC the loop is closed by a servo
* that moves SUM until OUT sits at VRM. It reaches SUM through 1 Gohm and draws
* no current from OUT, so SUM then stands where the amplifier itself holds it.
* Its swing is bounded to 0.5 V about VSUM, as in amp_dc, so that Newton cannot
* drive SUM far below ground and forward-bias the array's junctions.
vlevel level 0 1.8
eservo servo 0 vol='v(vsum) + 0.5*tanh(200*(v(out) - v(level)))'
rservo servo sum 1g
cservo sum 0 1

* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15

.control
set num_threads=1
op

* A servo that missed OUT, or a bias that never started, leaves no figure.
let failed = 0
let out_error = abs(v(out) - v(level))
if not (out_error < 2m)
  echo "servo missed OUT = 1.8 V by $&out_error V"
  let failed = 1
end
let tail_ua = abs(@m.xamp.xtail.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
echo "tail_ua = $&tail_ua"
if not (tail_ua > 1)
  echo "the amplifier's tail carries no current"
  let failed = 1
end

* offset, as SUM's distance from VSUM with the loop closed
* Positive means that the loop holds SUM above VSUM.
let offset = (v(sum) - v(vsum)) * 1e3

* known answer
* 5 mV in series with the amplifier's VSUM input must read as 5 mV more.
set first_plot = $curplot
alter vcheck dc = 5m
op
let moved = (v(sum) - v(vsum)) * 1e3 - {$first_plot}.offset
set second_plot = $curplot
setplot $first_plot
let moved = {$second_plot}.moved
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
