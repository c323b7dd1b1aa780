Input-referred noise of the column, estimated from .noise and kT/C
* ngspice has no periodic noise analysis, so this figure is an estimate.
.param vdd=3.3 vddd=1.8

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}
vvrh vrh_source 0 2.2
rvrh vrh_source vrh 100
vvrl vrl_source 0 1.4
rvrl vrl_source vrl 100
vvsum vsum_source 0 dc 0.4 ac 1
rvsum vsum_source vsum 100

* amplifier and bias as in the column
* The comparators are left off OUT. With strobe low their latch holds on
* nfet_g5v0d10v5 devices whose noise reads negative, and their input gates,
* a few fF against about 4 pF, could only lower the noise.
xbias avdd 0 avdd 0 vbp vbpc vbnc vbn boucla_bias
xamp avdd 0 vsum sum out vbp vbpc vbnc vbn boucla_amp

* capacitors: array units, C2 eight, C1a four, C1b four
xc2_0 sum g2 sum 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_1 sum g2 sum 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_2 sum g2 sum 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_3 sum g2 sum 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_4 sum g2 sum 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_5 sum g2 sum 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_6 sum g2 sum 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_7 sum g2 sum 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1a_0 sd1 ga sd1 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1a_1 sd1 ga sd1 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1a_2 sd1 ga sd1 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1a_3 sd1 ga sd1 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1b_0 sd1 gb sd1 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1b_1 sd1 gb sd1 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1b_2 sd1 gb sd1 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1b_3 sd1 gb sd1 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38

* on-switches of the amplify phase
* An on nfet_g5v0d10v5 reads negative noise in .noise, so each switch is a
* res_high_po of its on-resistance at tt, 70 C, OUT = 1.8 V: fb 0.9 kohm,
* ahi 3.5 kohm, blo 1.25 kohm, s1s 0.64 kohm (w=1 gives 381 + 333 l ohm).
xfb_on out g2 0 sky130_fd_pr__res_high_po w=1 l=1.55
xahi_on vrh ga 0 sky130_fd_pr__res_high_po w=1 l=9.4
xblo_on vrl gb 0 sky130_fd_pr__res_high_po w=1 l=2.6
xs1s_on sd1 sum 0 sky130_fd_pr__res_high_po w=1 l=0.79

* wiring, boucla_capdac's extracted capacitance of each net, all taken to ground,
* and boucla_adc's estimate on OUT
cw_sum sum 0 56f
cw_sd1 sd1 0 52f
cw_ga ga 0 70f
cw_gb gb 0 71f
cw_g2 g2 0 83f
cw_out out 0 36f
cw_vrh vrh 0 16f
cw_vrl vrl 0 11f
cw_bias vbp 0 5f
cw_biasc vbpc 0 5f
cw_biasnc vbnc 0 5f
cw_biasn vbn 0 5f

* DC servo on OUT at 1.8 V, noiseless and open at AC
vlevel level 0 1.8
eservo servo 0 vol='v(vsum) + 100*(v(out) - v(level))'
lservo servo sum 1e12
.nodeset v(out)=1.8 v(sum)=0.4

* one array unit at 1.4 V across, for the capacitance
vunit_gate unit_gate 0 dc 1.8 ac 1
vunit_sd unit_sd 0 dc 0.4
xunit unit_sd unit_gate unit_sd 0 sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38

* simulator temperature in kelvin
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1g

.control
set num_threads=1
op
set op_plot = $curplot

ac lin 1 1meg 1meg
let c_unit = real(imag(-i(vunit_gate)) / (2 * pi * 1e6))
set ac_plot = $curplot

* Below 50 kHz, one 20 us conversion, the noise is an offset within a conversion.
noise v(out) vvsum dec 20 50k 10g
setplot noise1
let lowest = minimum(onoise_spectrum)
let highest = maximum(onoise_spectrum)
set spectrum_plot = $curplot
setplot noise2
let amp_out = onoise_total
set amp_plot = $curplot

* Slow noise at OUT for CDS
* Below 50 kHz the noise moves little within one conversion, so it reaches the
* input like an offset, with a power weight of (1 - 2^-8)^2. The two conversions
* of a CDS pair sample the same phases 385 clocks apart, which passes a frequency f
* with a power gain of 4 sin^2(pi f T), so the offset and most of the noise below
* about 8 kHz cancel.
noise v(out) vvsum dec 20 1 50k
setplot noise3
let slow_f = real(frequency)
let slow_gain = 4 * sin(pi * slow_f * 385 * 50n)^2
let slow_density = onoise_spectrum^2 * slow_gain
let slow_points = length(slow_f)
let slow_var = 0
let k = 1
while k < slow_points
  let slow_var = slow_var + 0.5 * (slow_density[k] + slow_density[k - 1]) * (slow_f[k] - slow_f[k - 1])
  let k = k + 1
end
let slow_lowest = minimum(onoise_spectrum)
set slow_plot = $curplot
setplot $amp_plot

let tk = {$op_plot}.v(kelvin)
let out_dc = {$op_plot}.v(out)
let c_unit = {$ac_plot}.c_unit
let lowest = {$spectrum_plot}.lowest
let highest = {$spectrum_plot}.highest
let slow_var = {$slow_plot}.slow_var
let slow_lowest = {$slow_plot}.slow_lowest

* Referred to the input: kT/(C1 + C2) of phase S with weight 1, and in every
* cycle k = 1..8, kT/C1 + kT/C2 and the amplifier's noise at OUT, held in
* that cycle's residue with weight 4^-k (together 0.3333).
let boltzmann = 1.380649e-23
let c1 = 8 * c_unit
let c2 = 8 * c_unit
let weight = (1 - 4^(-8)) / 3
let sample_var = boltzmann * tk / (c1 + c2)
let cycle_ktc_var = weight * boltzmann * tk * (1 / c1 + 1 / c2)
let amp_var = weight * amp_out^2
let total = sqrt(sample_var + cycle_ktc_var + amp_var)

* CDS: the reset and signal conversions draw their kT/C and white amplifier
* noise independently, so those add in power. The column's offset, the pixel's
* reset noise and the slow noise that the pair's difference takes out are not
* counted; what the difference leaves of the slow noise is.
let slow_weight = (1 - 2^(-8))^2
let cds_var = 2 * (sample_var + cycle_ktc_var + amp_var) + slow_weight * slow_var
let cds_mv = sqrt(cds_var) * 1e3
let cds_slow_mv = sqrt(slow_weight * slow_var) * 1e3

let c_unit_ff = c_unit * 1e15
let amp_out_uv = amp_out * 1e6
let sample_mv = sqrt(sample_var) * 1e3
let cycle_ktc_mv = sqrt(cycle_ktc_var) * 1e3
let amp_mv = sqrt(amp_var) * 1e3
let total_mv = total * 1e3
echo "temperature_k = $&tk"
echo "out_dc_v = $&out_dc"
echo "c_unit_ff = $&c_unit_ff"
echo "amp_out_uv = $&amp_out_uv"
echo "vn_sample_mv = $&sample_mv"
echo "vn_cycle_ktc_mv = $&cycle_ktc_mv"
echo "vn_amp_mv = $&amp_mv"

* a density that is zero, negative or not a number voids the estimate
let ok = 0
if lowest > 0
  if highest < 1e-3
    if abs(out_dc - 1.8) < 2m
      if total_mv > 0
        let ok = 1
      end
    end
  end
end
if slow_lowest le 0
  let ok = 0
end
if ok = 1
  echo "vn_in_mv = $&total_mv"
  echo "vn_cds_slow_mv = $&cds_slow_mv"
  echo "vn_cds_mv = $&cds_mv"
else
  echo "noise density out of range: lowest $&lowest, highest $&highest V/rtHz"
end
.endc
.end
