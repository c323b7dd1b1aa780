Residue amplifier loop gain and phase margin in the feedback phases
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

* switch controls, set for each phase below
vsmp smp_source 0 0
rsmp smp_source smp 50
vrst rst_source 0 0
rrst rst_source rst 50
vfb fb_source 0 0
rfb fb_source fb 50
vs1o s1o_source 0 0
rs1o s1o_source s1o 50
vs1s s1s_source 0 0
rs1s s1s_source s1s 50
vs1v s1v_source 0 0
rs1v s1v_source s1v 50
vpre pre_source 0 0
rpre pre_source pre 50
vahi ahi_source 0 0
rahi ahi_source ahi 50
valo alo_source 0 0
ralo alo_source alo 50
vbhi bhi_source 0 0
rbhi bhi_source bhi 50
vblo blo_source 0 0
rblo blo_source blo 50
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 50

* column
xbias avdd 0 avdd 0 vbp vbpc vbnc vbn boucla_bias
xamp avdd 0 vsum inn out vbp vbpc vbnc vbn boucla_amp
xdac avdd dvdd 0 0 vin vrh vrl vsum sum out smp fb s1o s1s s1v rst pre ahi alo bhi blo boucla_capdac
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

* loop break and injection
* Middlebrook's double injection between SUM and the amplifier's input: the
* voltage run gives Tv = -v(sum)/v(inn), the current run Ti = i(into sum side) /
* i(into inn side), and T = (Tv Ti - 1)/(Tv + Ti + 2) whatever the impedances.
vinject inn sum dc 0 ac 0
iinject 0 sum dc 0 ac 0

* DC servo on OUT, open at AC behind 1e12 H
* Its swing is bounded to 0.5 V about VSUM. Unbounded, Newton could drive SUM
* a hundred volts below ground, forward-bias the array's junctions and end in NaN,
* which it did with the extracted array from OUT = 1.8 V on.
vlevel level 0 1.8
eservo servo 0 vol='v(vsum) + 0.5*tanh(200*(v(out) - v(level)))'
lservo servo inn 1e12

* ngspice's default gmin of 1e-12 S across the twenty or so junctions on SUM
* and sd1 would draw about 8 pA, as much as their real leakage at ff.
.options gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let high = @vdvdd[dc]
compose levels values 1.5 1.8 2.2
let worst = 1000
let failed = 0

foreach code 1 2 3
  alter vfb dc = $&high
  alter vs1o dc = 0
  alter vs1s dc = 0
  alter vs1v dc = 0
  alter vahi dc = 0
  alter vblo dc = 0
  if $code = 1
    set phase = f
    alter vs1o dc = $&high
    alter vs1s dc = $&high
  end
  if $code = 2
    set phase = a
    alter vs1s dc = $&high
    alter vahi dc = $&high
    alter vblo dc = $&high
  end
  if $code = 3
    set phase = h
    alter vs1o dc = $&high
    alter vs1v dc = $&high
  end

  let index = 0
  foreach tag 1p5 1p8 2p2
    let target = levels[index]
    let index = index + 1
    alter vlevel dc = $&target

    op
    let error = abs(v(out) - target)
    if not (error < 2m)
      echo "phase $phase: servo missed OUT = $&target by $&error V"
      let failed = failed + 1
    end

    * voltage injection
    alter @vinject[acmag] = 1
    alter @iinject[acmag] = 0
    ac dec 40 1k 10g
    let tv = -v(sum) / v(inn)
    set voltage_plot = $curplot

    * current injection
    alter @vinject[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 1k 10g
    let into_inn = -i(vinject)
    let into_sum = 1 - into_inn
    let ti = into_sum / into_inn
    let tv = {$voltage_plot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let magnitude = abs(loop)
    let phase_deg = cph(loop) * 180 / pi
    let points = length(magnitude)

    * Bode data at OUT = 1.8 V, one file a phase in the run folder
    if index = 2
      wrdata loop_{$phase}_1p8.txt magnitude phase_deg
    end

    * every unity-gain crossing counts, and the worst sets the margin
    let margin = 1000
    let crossing = 0
    let k = 1
    while k < points
      let before = magnitude[k - 1]
      let after = magnitude[k]
      if (before - 1) * (after - 1) <= 0
        let share = log10(before) / (log10(before) - log10(after))
        let phase_at = phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
        let margin_at = 180 + phase_at
        if margin_at < margin
          let margin = margin_at
          let crossing = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ^ share
        end
      end
      let k = k + 1
    end

    * a loop that never reaches unity, or starts with the wrong sign, has no margin
    let start_gain = magnitude[0]
    let start_phase = phase_deg[0]
    if crossing = 0
      echo "phase $phase OUT = $&target: no unity-gain crossing"
      let failed = failed + 1
    else
      let sane = 0
      if start_gain > 100
        if abs(start_phase) < 100
          let sane = 1
        end
      end
      if sane = 0
        echo "phase $phase OUT = $&target: loop gain $&start_gain at $&start_phase deg at 1 kHz"
        let failed = failed + 1
      end
      let crossing_mhz = real(crossing) / 1e6
      let start_db = 20 * log10(start_gain)
      echo "pm_{$phase}_{$tag}_deg = $&margin"
      echo "ugf_{$phase}_{$tag}_mhz = $&crossing_mhz"
      echo "loop_1k_{$phase}_{$tag}_db = $&start_db"
      if margin < worst
        let worst = margin
      end
    end
  end
end

if failed = 0
  echo "pm_min_deg = $&worst"
end
.endc
.end
