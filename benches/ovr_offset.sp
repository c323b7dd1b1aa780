Boucla over-range detector trip point against VRH
.param vdd=3.3 vddd=1.8

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddd}

* bias, loaded by the amplifier it feeds
xbias avdd 0 avdd 0 vbp vbpc vbnc vbn boucla_bias
xamp avdd 0 vsum vsum amp_out vbp vbpc vbnc vbn boucla_amp
vvsum vsum_source 0 0.4
rvsum vsum_source vsum 100
cw_bias vbp 0 5f
cw_biasc vbpc 0 5f
cw_biasnc vbnc 0 5f
cw_biasn vbn 0 5f

* references and ladder, whose top is the detector's reference
vvrh vrh_source 0 2.2
rvrh vrh_source vrh 100
vvrl vrl_source 0 1.4
rvrl vrl_source vrl 100
xladder vrh vrl vrch vrcl avdd 0 0 boucla_ladder

* input, a step around VRH through the 2 kohm that stands in for the amplifier's output
vin_step in_source 0 2.2
rin in_source in_ovr 2k
cin in_ovr 0 1p

* detector, loaded by a controller input through about 40 um of metal 1
xovr avdd dvdd 0 avdd 0 in_ovr vrh vbn out_ovr boucla_ovr
cw_out out_ovr 0 5f
xload out_ovr 0 0 dvdd dvdd load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set numdgt=10
* A coarse sweep from 40 mV below VRH to 60 mV above must find the output low at
* the bottom, high at the top and exactly one crossing. A finer sweep of 0.1 mV
* steps then covers a little more than one coarse step on either side, and the
* crossing is interpolated between its points. Against a third sweep of 0.01 mV
* steps this moved no threshold by more than 16 uV (ff, three seeds).
* Every point of these sweeps falls back to gmin stepping, about 50 ms of CPU
* at tt, so the sweeps are kept short.
let crossings = 0
let trip = 0
let window = 0
let pass = 0
while pass lt 2
  if pass eq 0
    dc vin_step 2.16 2.26 2m
  end
  if pass eq 1
    let fine_from = trip - 2.2m
    let fine_to = trip + 2.2m
    dc vin_step $&fine_from $&fine_to 0.1m
  end
  let reference = v(vrh)[0]
  let logic = v(dvdd)[0]
  let level = v(out_ovr)
  let points = length(level)
  let found = 0
  let k = 1
  while k < points
    if (level[k - 1] lt 0.5 * logic) and (level[k] ge 0.5 * logic)
      let found = found + 1
      let share = (0.5 * logic - level[k - 1]) / (level[k] - level[k - 1])
      let trip = v(in_source)[k - 1] + share * (v(in_source)[k] - v(in_source)[k - 1])
    end
    if (level[k - 1] ge 0.5 * logic) and (level[k] lt 0.5 * logic)
      let found = found + 1
    end
    let k = k + 1
  end
  if pass eq 0
    let crossings = found
    let window = (level[0] lt 0.2 * logic) and (level[points - 1] gt 0.8 * logic)
  end
  let pass = pass + 1
end
let threshold = 1000 * (trip - reference)
echo "crossings = $&crossings"
if (crossings eq 1) and (window eq 1) and (found eq 1)
  echo "threshold_mv = $&threshold"
else
  echo "the detector did not switch once and cleanly, so threshold_mv is left out"
end
.endc

.end
