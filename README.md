# Boucla

Boucla is one column of a 10-bit cyclic ADC for the readout chip of a capsule-endoscope image sensor, on SKY130. It converts a pixel level between VRL = 1.4 V and VRH = 2.2 V with a 1.5-bit stage used eight times, in about 20 us at 20 MHz. Its sampling and feedback capacitors are nfet_01v8 gate capacitors, and the sampling capacitor is split in two halves (C1a = C1b = C2/2) so that the mid-point reference is made by charge. The voltage coefficient of the MOS capacitors then lands equally on every code transition, and shows up as a smooth INL instead of DNL (Wei, Yasutomi and Kawahito, "Extremely small differential non-linearity in a DMOS capacitor based cyclic ADC for CMOS image sensors", sections 3 and 4).

The analog core runs from AVDD = 3.0 to 3.6 V on g5v0d10v5 devices and the controller from DVDD = 1.8 V. Above full scale an over-range detector lets the controller hold OUT and SUM at their reset levels, so that no capacitor carries more than 1.85 V (doc/overrange.md). The capacitor array with its switches and level shifters is drawn, and every bench that holds it simulates its extracted layout.

The controller has two modes besides the single conversion. In digital CDS (input cds) the column converts the pixel's reset level and then its signal level, and gives their difference as an 11-bit two's-complement number, which cancels the column's offset. In power-down (input pd) it parks the array between conversions and lowers the analog enable, and the column then draws a few nA. While DVDD is absent the column is in that powered-down state whatever its control pins do, because a DVDD sense in boucla_power holds every level shifter open. doc/datasheet.md gives the timing of both modes and the power-up order.

```
 VIN ──► boucla_capdac ── SUM ──► boucla_amp ──► OUT ──┬──► boucla_comp (VRCH, 1.9 V) ──► comp_hi ──┐
         C1a C1b C2                ▲     ▲             ├──► boucla_comp (VRCL, 1.7 V) ──► comp_lo ──┤
         split DAC            VSUM ┘     └ boucla_bias └──► boucla_ovr  (VRH + 10 mV) ──► comp_ov ──┤
         ▲     ▲    ▲                                     boucla_ladder (VRH to VRL)                │
     VRH VRL   │    └──── OUT, through C2 and C1 in feedback                                        │
               └──── smp fb s1o s1s s1v rst pre ahi alo bhi blo ◄── boucla_ctrl (d_cosim) ◄─────────┘
                      en ──► boucla_power ──► run, hold          clk rst_n start cds pd ──► code[10:0] valid sig
```

## Results

The tables were made by `make results` (tools/results_table.py) from the spec/values.csv of the whole `signoff run` of each configuration, run by .ci/run on a clean clone of commit c02a213 with an empty HOME. "model" marks a figure of the error model fed by block decks at the same corner and seed. "extracted" marks a bench that holds the drawn array, simulated from its extracted layout (capacitance only) with every other block on its schematic. "schematic" marks a bench with no drawn block in it, "configured" a bench of a kit device or of the logic alone, and "layout" the array's own configuration. The area is the drawn array's bounding box. Where a row holds several inputs or samples, the range is given. A dash marks a corner at which the row is not run. The corners are tt at 3.3 V and 27 C, ss at 3.0 V and 0 C with high resistance and capacitance, and ff at 3.6 V and 70 C with low ones, with DVDD at 1.8, 1.62 and 1.98 V. doc/datasheet.md gives the same tables with each row's margin.

signoff/boucla.toml ended in SIGNOFF PASS, with every row met at every corner and seed. The six planted faults were caught: amp_pcascode_on_vbp by amp_gain, bias_startup_sense_on_vbp by bias_start, amp_load_typed_ten_times by dnl_typical through the model's settling term, bias_vbp_hold_on_core by standby, and ctrl_strobe_early and ctrl_cds_signal_less_reset by the controller bench. Two notes of that run say that an operating point converged only by ngspice's transient fallback: the cds pair and the overrange run at ss, both of which start with the column powered down (doc/failures.md). Each such run then wakes the column through the controller before it converts, so no conversion starts from that point. signoff/pending holds two items, both about the sign-off command ('tool:'): the gate capacitors' oxide mismatch, which its models leave out and which the error model draws instead, and the list of agree's inputs, which it writes into the deck header.

| Row | Limit | Unit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| Residue amplifier DC gain, lowest over 1.4 to 2.2 V out | at least 72 | dB | 85.891 | 82.496 | 83.856 | extracted |
| Residue amplifier phase margin on its switched-capacitor load, lowest over its feedback phases | at least 60 | deg | 73.7 | 74.785 | 71.124 | extracted |
| Residue error at the end of the 1 us amplify phase, extracted array with schematic amplifier | at least -0.5, at most 0.5 | LSB | -0.00088092 | -0.00089513 | 0.0037367 | extracted |
| Offset sigma of the comparator at VRM + 100 mV, ladder included | at most 20 | mV | 4.9074 | 4.8756 | 4.8783 | schematic |
| Offset sigma of the comparator at VRM - 100 mV, ladder included | at most 20 | mV | 4.7174 | 4.691 | 4.8759 | schematic |
| Largest \|DNL\| over every code, untrimmed, model fed by transistor benches, worst corner and seed | at most 0.5 | LSB | 0.046472 to 0.19031 | 0.039036 to 0.22165 | 0.038734 to 0.18097 | model |
| Largest \|DNL\|, stretch target | at most 0.25 | LSB | 0.046472 to 0.19031 | 0.039036 to 0.22165 | 0.038734 to 0.18097 | model |
| Modelled DNL of the non-split DAC over that of the split DAC, same capacitors | at least 4 |  | 15.066 to 61.604 | 12.264 to 72.02 | 16.45 to 76.648 | model |
| Largest \|INL\|, endpoint fit, reported only | reported | LSB | 5.7573 to 6.0156 | 5.7166 to 5.9671 | 5.9625 to 6.2254 | model |
| Input-referred thermal noise at 70 C, estimated from .noise and kT/C | at most 0.23 | mV | 0.11398 | 0.11263 | 0.11516 | schematic |
| Average power from the analog supply and the VRH, VRL and VSUM sources during one conversion | at most 0.35 | mW | 0.15924 to 0.1602 | – | – | extracted |
| Converted code less the ideal code, DC inputs across full scale, transistors with the controller | at least -12, at most 12 | LSB | -5 to 1 | – | – | extracted |
| Converted code less the ideal code on six DC inputs, every corner; the error of largest magnitude, from agree's transistor conversions | at least -12, at most 12 | LSB | -5 | -5 | -5 | extracted |
| Model code less transistor code on six DC inputs, model fed by block benches at the same corner; the difference of largest magnitude, one run converting the six in turn | at least -1, at most 1 | LSB | 1 | 0 | 0 | model |
| Bias generator start-up: time from the supply reaching 90 % until every bias current is within 5 % of its final value | at most 20 | us | 0.55863 | 0.60437 | 0.50966 | schematic |
| Drawn core area (capacitor array, switches, level shifters), reported only | reported | um2 | 4035.7 | 4035.7 | 4035.7 | configured |
| Self-checking controller bench around the behavioural converter: failed checks | at most 0 |  | 0 | – | – | configured |
| Controller outputs that are unknown after reset, Icarus | at most 0 |  | 0 | – | – | configured |
| Worst setup slack of the routed controller, slow and fast corners, 5 % derate | at least 0 | ns | 18.988 | – | – | configured |
| Worst hold slack of the routed controller, slow and fast corners, 5 % derate | at least 0 | ns | 0.0995 | – | – | configured |
| Routing and DRC violations of the routed controller | at most 0 |  | 0 | – | – | configured |
| C0 of the unit gate capacitor, C(V) = C0 (1 + a1 V + a2 V^2) fitted over 1.0 to 1.8 V across it | reported | fF | 200.96 | 201.2 | 199.05 | configured |
| First-order voltage coefficient a1 of the unit gate capacitor | reported | 1/V | 0.28807 | 0.28938 | 0.29709 | configured |
| Second-order voltage coefficient a2 of the unit gate capacitor | reported | 1/V2 | -0.077848 | -0.078574 | -0.080013 | configured |
| Current into the over-range detector's input at OUT = 2.2 V | at most 0.2 | nA | 0 | 0 | 0 | extracted |
| Residue amplifier input-referred offset in the amplify configuration, OUT at VRM, every mismatch sample | reported | mV | -3.7066 to 4.0957 | -3.8537 to 4.1993 | -3.5386 to 3.9543 | extracted |
| Residue error at the end of the 1 us amplify phase against OUT 10 us later, without the drift correction, reported only | reported | LSB | -0.0011947 | -0.0018232 | -0.2161 | extracted |
| Offset sigma of the comparator at VRM + 100 mV, sized for the ninth digit | at most 8 | mV | 4.9074 | 4.8756 | 4.8783 | schematic |
| Offset sigma of the comparator at VRM - 100 mV, sized for the ninth digit | at most 8 | mV | 4.7174 | 4.691 | 4.8759 | schematic |
| Over-range detector trip point above the VRH pin, every sample | at least 0, at most 20 | mV | 6.3482 to 15.148 | 5.5083 to 14.308 | 7.9011 to 16.701 | schematic |
| Input-referred noise of a CDS result at 70 C, estimated from .noise and kT/C | at most 0.23 | mV | 0.1632 | 0.16157 | 0.16457 | schematic |
| Bias generator wake-up: time from en rising after power-down until every bias current is within 5 % of its final value | at most 1 | us | 0.55863 | 0.60437 | 0.50811 | schematic |
| Current from the analog supply and the VRH, VRL and VSUM sources while powered down, array parked, sum of magnitudes | at most 0.5 | uA | 0.0024484 | 0.0023189 | 0.0070565 | extracted |
| Code of a 2.24 V input with fixed mismatch seeds, above VRH by more than the column's worst offset and under the 2.25 V input limit | at least 1022, at most 1022 |  | – | – | 1022 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, 2.24 V input, fixed mismatch seeds | at most 1.85 | V | – | – | 1.8398 to 1.8406 | extracted |
| CDS result with reset and signal levels both 1.8052 V, the pair's first conversion the first after wake-up | at least -1, at most 1 | LSB | 0 | 0 | 0 | extracted |
| CDS result with reset and signal levels both 1.8052 V, fixed mismatch seeds | at least -1, at most 1 | LSB | – | – | 0 | extracted |
| Converted code less the ideal code at 1.8052 V, fixed mismatch seeds, the signal conversion of the cds_zero_mc pairs | at least -12, at most 12 | LSB | – | – | -7 to -2 | extracted |
| Time from the analog enable rising until every bias current is within 5 % of its level as the pair begins, cds_zero runs, reported only | reported | us | 0.55605 | 0.61192 | 0.50554 | extracted |
| CDS result less the ideal difference, reset 2.15 V and signal 1.45 V, reported only | reported | LSB | 2 | – | – | extracted |
| Code of a 2.205 V input, above VRH by more than any offset of the column | at least 1022, at most 1022 |  | 1022 | 1022 | 1022 | extracted |
| Code of a 1.3 V input, below VRL | at least 0, at most 0 |  | 0 | 0 | 0 | extracted |
| Code at 1.8052 V after a 1.3 V input less the code at 1.8052 V after a 2.205 V input | at least -1, at most 1 | LSB | 0 | 0 | 0 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, over- and under-range inputs | at most 1.85 | V | 1.8245 | 1.8229 | 1.8262 | extracted |
| Transient peak across an array capacitor from F on, over- and under-range inputs, reported only | reported | V | 1.8281 | 1.8259 | 1.8287 | extracted |
| Largest current from VRH over 100 ns with DVDD absent, from the references' ramp through DVDD rising with the controller in reset | at most 1 | uA | 0.42157 | 0.43151 | 0.41238 | extracted |
| Largest current from VIN at 2.2 V over 100 ns with DVDD absent, from its ramp through DVDD rising with the controller in reset | at most 1 | uA | 0.069798 | 0.06993 | 0.067589 | extracted |
| Instantaneous peak of the current from VRH in the same run, switching edges included, reported only | reported | uA | 2.2266 | 2.3726 | 1.8154 | extracted |
| Instantaneous peak of the current from VIN in the same run, switching edges included, reported only | reported | uA | 1.4377 | 1.5252 | 1.1968 | extracted |
| Analog supply current with DVDD absent and the references applied, reported only | reported | nA | 3.0711 | 1.447 | 23.054 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, normal inputs | at most 1.85 | V | 1.7996 | 1.7997 | 1.7995 | extracted |
| Transient peak across an array capacitor from F on, normal inputs, reported only | reported | V | 1.8369 | 1.8303 | 1.8302 | extracted |
| Model's CDS result less the ideal difference, reset 2.15 V and signal 1.45 V, reported only | reported | LSB | 2 | – | – | model |
| Input-referred offset of the column, model fed by transistor benches, reported only | reported | mV | -3.6833 to 5.2408 | -4.1808 to 5.329 | -3.1036 to 5.1076 | model |
| Largest \|DNL\| over every code, model fed by transistor benches, typical corner without mismatch and so without the oxide term | at most 0.5 | LSB | 0.035894 | – | – | model |
| C1a/C1b - 1 from the gate capacitors' oxide-thickness mismatch, drawn per unit from the kit's coefficient and the seed, not simulated, reported only | reported | % | -0.079151 to 0.078921 | -0.079151 to 0.078921 | -0.079151 to 0.078921 | model |
| C1/C2 - 1 from the gate capacitors' oxide-thickness mismatch, drawn per unit from the kit's coefficient and the seed, not simulated, reported only | reported | % | -0.059551 to 0.054293 | -0.059551 to 0.054293 | -0.059551 to 0.054293 | model |
| Largest \|DNL\| of the dnl row's runs without the drawn oxide term, capacitors as the extracted array simulates, reported only | reported | LSB | 0.035616 to 0.092652 | 0.0355 to 0.1074 | 0.038669 to 0.090888 | model |

signoff/boucla_capdac.toml, the drawn array on its own, ended in SIGNOFF PASS: DRC with the kit's KLayout deck and with Magic's full rules, LVS, extraction, the planted layout fault (capdac_c1b_unit_typed_c2, caught by LVS), and these rows at 10 seeds. The kit's continuous models leave out the oxide-thickness mismatch of MOS devices, so these ratios show only what the drawing adds (and threshold mismatch seen through the C-V slope). A real array's ratio error comes mostly from the capacitors' own random mismatch, which model_dnl draws per unit from the kit's coefficient (rows oxide_c1a_c1b and oxide_c1_c2 above, from the model: up to 0.079 % and 0.060 %, against at most 0.013 % here on the extracted layout).

| Row | Limit | Unit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| C1a/C1b - 1 by charge at 1.8 V on the gates and 0.4 V on SUM, extracted array: what the drawing adds. The capacitors' own random mismatch is not in the kit's models, and the error model carries it | at least -0.05, at most 0.05 | % | -0.0014866 to 0.0029734 | -0.0014845 to 0.0024742 | -0.0014908 to 0.0029817 | layout |
| C1/C2 - 1 (C1 = C1a + C1b) by charge at 1.8 V on the gates and 0.4 V on SUM, extracted array: what the drawing adds. The capacitors' own random mismatch is not in the kit's models, and the error model carries it | at least -0.05, at most 0.05 | % | 0.0044956 to 0.0072257 | -0.0082428 to -0.0045319 | 0.0092393 to 0.012967 | layout |

![boucla_capdac layout](doc/boucla_capdac_layout.png)

The array is one column of eighteen units of nfet_01v8 5.4 um by 6 um, 17.90 um by 225.46 um (layout/boucla_capdac.py, picture written by the same script): from the bottom dummy, C2 C1a C1b C2 C1b C2 C2 C1a, then the mirror image C1a C2 C2 C1b C2 C1b C1a C2, and a dummy, so that C1a and C1b have four units each and C2 eight, about 1 pF and 2 pF, with a common centroid. SUM and sd1 run on the left, shielded by VSS, and the mirrored gate lines on the right. The SUM switches sit below the units, and the eight level shifters with the transmission gates they drive above them. Each shifter has the hold device that opens it while DVDD is absent, and the hold line runs on metal 3 over the shifters, away from SUM.

![DNL and INL](doc/boucla_dnl.png)

The model's largest DNL is 0.222 LSB, at ss with seed 6, with the oxide term drawn for every unit; the same runs without it give 0.107 LSB at most. The non-split DAC on the same capacitors gives 12 to 77 times more. The INL is the smooth bow that the C-V curve of the gate capacitors leaves with a split DAC, about 6 LSB. The worst seeds differ from the last run's because the new devices bring fresh mismatch draws (doc/failures.md); the plots are from this run (`make plots`, named in their titles).

![Code error against input](doc/boucla_code_error.png)

On transistors the code error runs from 0 LSB at the bottom through -5 LSB near mid-scale to +1 LSB at the top, and the model, fed only by block decks at the same corner, gives the same code at seventeen of the eighteen agree inputs and one more at the other (2.1706 V at tt). At the end of every phase from F on, the largest capacitor voltage was 1.7997 V for normal inputs, 1.8262 V in the over-range run, and 1.8406 V for a 2.24 V input with mismatch; the transient peaks, on the switching edges, were 1.837 V and 1.829 V in the first two.

The residue amplifier's offset spans -3.85 to +4.20 mV over its 90 seeds, and the column's input-referred offset -4.18 to +5.33 mV over the 30 seeds of model_dnl. The three seeds at ff convert 1.8052 V at -7 to -2 LSB as the signal conversion of a CDS pair, while the pair's result is 0 at each seed: CDS takes the whole of that offset out. A 2.24 V input, above VRH by more than any of those offsets, gives 1022 at each seed.

Powered down, the column draws 2.4 nA at tt and 7.1 nA at ff from AVDD and the references together (standby, extracted array), and its bias wakes in 0.51 to 0.60 us (bias_start's woken case, schematic). With DVDD absent it draws at most 0.43 uA from VRH and 0.07 uA from VIN over any 100 ns (unpowered, extracted array), almost all of it the charging of the pins on their own ramps. In a capsule converting 320 rows a frame and sleeping between rows, a column averages 2.2 uW at 2 frames a second and 6.6 uW at 6 in single mode, and 4.2 and 12.5 uW with CDS (tools/duty_power.py, from the power and standby rows at tt).

## CI time

The whole .ci/run of c02a213 took 40 min 32 s on 8 cores and 17073 s of CPU (16811 s user and 262 s system, counted by /usr/bin/time). One extracted conversion at tt (`signoff sim signoff/boucla.toml convert --corner tt --at vin=1.8052 --samples 0 -j 1`) took 178.2 s of CPU alone on the same machine in the same session, so the run costs 95.8 such conversions; CI's budget is 130. That bench now carries the reset and the controller's 2 us wake-up before its conversion, 11 % of the deck's CPU (the same deck run by hand to its conversion's first clock: 17.0 of 155.2 s), so against the conversion alone, 158.6 s, the run costs 107.7. The conversion itself has grown: the old column's convert bench (commit 58e2311), run beside the new one at the same time, took 125.6 s against 188.9 s. The column has about 17 % more circuit equations (the power-down holds, boucla_power, the shifters' hold devices and the controller's new pins), each Newton iteration costs about 25 % more, and the wake-up adds 10 % of iterations. Against the old conversion the run costs 136, and on two cores of this machine's speed it would take about 142 minutes, past CI's 120; it was not run there. CPU of each bench in that run, summed over the processes whose working folder was the bench's run folder, sampled once a second (16675 s in all, the rest in processes that ended within a second and in pip and apt):

| Bench | Runs | CPU (s) | Each (s) |
|---|---|---|---|
| agree (six conversions and the model's block decks, once a corner) | 3 | 3871 | 1290 |
| cds (one pair from power-down: three corners, three seeds at ff, the full swing at tt) | 7 | 2662 | 380 |
| convert (eleven inputs at tt, three seeds at 2.24 V at ff) | 14 | 2617 | 187 |
| model_dnl (the model's block decks and the model) | 31 | 2581 | 83 |
| overrange (four conversions a run) | 3 | 1644 | 548 |
| settle | 3 | 709 | 236 |
| comp_offset | 90 | 491 | 5.5 |
| ctrl_flow (OpenROAD) | 1 | 444 | 444 |
| ovr_offset | 90 | 331 | 3.7 |
| faults (six, each rerun at its row's corners) | 6 | 317 | |
| bias_start (three cases a run) | 3 | 187 | 62 |
| amp_offset | 90 | 173 | 1.9 |
| amp_loop | 3 | 134 | 45 |
| boucla_capdac.toml (cap_ratio 30 runs, DRC, LVS, extraction, its fault) | | 129 | |
| unpowered | 3 | 66 | 22 |
| amp_dc, standby, noise, cv, ctrl_bench | 15 | 117 | |

Taken away for this work: the model's trips deck runs at reltol 1e-3 and its step deck at the configuration's 1e-4, each checked against the tighter value at ss and ff, nominal and with seeds (benches/model/), and ovr_offset places each threshold with one fine sweep in place of two. model_dnl fell from 130 to 83 s a run, although the column grew. convert_mc's three conversions became the signal conversions of the cds seed runs.

What is not met is listed in signoff/pending, which CI prints before the verdict.

## Error model

The model in model/ converts inputs by charge conservation on SUM, phase by phase, with each capacitor holding Q(V) = C0 (V + a1 V^2/2 + a2 V^3/3) (model/README.md). Its parameters come from block decks that model_dnl and agree run at signoff's corner and mismatch seed: the gate capacitor's C-V fit (cv), C1a, C1b and C2 by charge on the extracted array (cap_ratio) with SUM's own capacitance (benches/model/sum_cap.sp), the amplifier's gain at seven output levels (amp_dc), both comparator trip points with both comparators and the detector on one OUT driven by the amplifier (benches/model/trips.sp), the noise (noise), and one short transient of the column (benches/model/step.sp) that gives the references at the pins, three offsets (F, A(1) and the later amplify phases), the settling share and the drift. Every deck that holds the array runs with gmin = 1e-15, so that ngspice's default gmin adds no false leakage on SUM. With a mismatch sample, model_dnl also draws the gate capacitors' oxide-thickness mismatch, one relative error a unit with sigma 3.443e-3 / sqrt(W L) from the kit's reference model, seeded by the sample (model/oxide.py); this term comes from the kit's coefficient and is not simulated. model_dnl prints DNL, INL and the non-split DAC's DNL ratio, with and without that term. agree runs once a corner: it converts six inputs in turn on transistors and in the model, with the model's block decks run once, and prints each input's codes, the signed difference and error of largest magnitude, and the capacitor voltages. The rows dnl, dnl_stretch, nonsplit_ratio and inl run model_dnl with 10 seeds at each corner, and dnl_typical once at tt without mismatch, for the planted fault that the model must see.

## Controller flow

flow/run_flow.sh takes boucla_ctrl through OpenROAD-flow-scripts on sky130hd at 20 MHz, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate in flow/constraint.sdc. The ctrl_flow bench (tools/flow_figures.py) runs it, times the routed database with its parasitics at each corner on its own, counts the detailed router's DRC markers, and prints setup_slack_ns, hold_slack_ns and route_violations. The flow reads FLOW_HOME and PDK_ROOT from the environment.

## Blocks

| Block | File | Circuit |
|---|---|---|
| boucla_power | cells/boucla_power.spice | DVDD sense that holds every level shifter open while DVDD is absent, and the analog enable's level shifter |
| boucla_bias | cells/boucla_bias.spice | beta multiplier with res_high_po, start-up, wide-swing cascode references, each gate held at its rail when powered down |
| boucla_amp | cells/boucla_amp.spice | PMOS-input folded cascode with a 192/2 pair, 18/12 sinks, cascoded 28/4 PMOS mirror, 0.52 pF MIM on OUT |
| boucla_ladder | cells/boucla_ladder.spice | eight 25 kOhm res_high_po segments, decoupled taps at 1.7 and 1.9 V, a switch from VRH that opens when powered down |
| boucla_comp | cells/boucla_comp.spice | double-tail comparator, NMOS pair, strobe level shifter, SR latch on DVDD, cleared when powered down |
| boucla_ovr | cells/boucla_ovr.spice | static two-stage over-range detector, weak-inversion pair of 20/25, about 10 mV above VRH, output held low when powered down |
| boucla_lvlshift | cells/boucla_lvlshift.spice | cross-coupled DVDD to AVDD shifter with both outputs, forced open by hold |
| boucla_capdac | cells/boucla_capdac.spice, layout/boucla_capdac.py | 4 + 4 + 8 units of about 250 fF, transmission gates, matched s1s and s1v, drawn |
| boucla_adc | cells/boucla_adc.spice | the column, wiring only |
| boucla_ctrl | rtl/boucla_ctrl.sv | phase sequencer, over-range hold and shift-add of nine digits, 385 clocks a conversion and 770 a CDS pair, power-down and wake-up |

The benches in benches/ are plain ngspice decks, apart from model_dnl and agree, which run the decks in benches/model/ with some of the others through tools/blockdecks.py, and the controller's ctrl_bench and ctrl_flow. The gm/ID tables that set the first sizes are built by `make gmid` into build/gmid/. doc/datasheet.md is the column's datasheet. doc/design_review.rst holds the review findings and what covers each, doc/failures.md the design failures, doc/overrange.md the over-range limit and doc/crossings.md the crossings of the ranges.

## Use

```
make demo       # three conversions at typical, printed as a table of input, code, ideal code and error
make layout     # build/gds/boucla_capdac.gds and doc/boucla_capdac_layout.png
make check      # the project's tests and every configuration in signoff/
make crossings  # each block's shortest bench at the crossings of the ranges, outside CI (about 19 minutes on three cores)
make plots      # the datasheet's plots from a whole run (PLOT_RUN=build/signoff/boucla), needs matplotlib
python3 -m model PARAMS.json --convert 1.8052   # the model on its own, from a run's params.json
python3 -m model PARAMS.json --cds 2.15:1.45    # the model's CDS result, reset code less signal code
python3 -m tools.duty_power build/signoff/boucla/spec/values.csv   # average power at a capsule's frame rates
```

`make check` runs the Python tests (pytest), the controller's Icarus test, builds the layout and runs `signoff run` on signoff/boucla.toml and signoff/boucla_capdac.toml. `make demo` and `make check` first install, with pip into the Python that PYTHON names (python3 unless set), any of the packages they import that is missing: pytest, numpy and gdstk. The project needs the sign-off command `signoff`, with ngspice 45 (with XSPICE and the ivlng d_cosim library), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout, Magic, Netgen and the sky130A PDK under PDK_ROOT. `make plots` also needs matplotlib, which CI does not install. Only a last line of SIGNOFF PASS from signoff is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
