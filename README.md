# Boucla

Boucla is one column of a 10-bit cyclic ADC for the readout chip of a capsule-endoscope image sensor, on SKY130. It converts a pixel level between VRL = 1.4 V and VRH = 2.2 V with a 1.5-bit stage used eight times, in about 20 us at 20 MHz. Its sampling and feedback capacitors are nfet_01v8 gate capacitors, and the sampling capacitor is split in two halves (C1a = C1b = C2/2) so that the mid-point reference is made by charge. The voltage coefficient of the MOS capacitors then lands equally on every code transition, and shows up as a smooth INL instead of DNL (Wei, Yasutomi and Kawahito, "Extremely small differential non-linearity in a DMOS capacitor based cyclic ADC for CMOS image sensors", sections 3 and 4).

The analog core runs from AVDD = 3.0 to 3.6 V on g5v0d10v5 devices and the controller from DVDD = 1.8 V. Above full scale an over-range detector lets the controller hold OUT and SUM at their reset levels, so that no capacitor carries more than 1.85 V (doc/overrange.md). The capacitor array with its switches and level shifters is drawn, and every bench that holds it simulates its extracted layout.

```
 VIN ──► boucla_capdac ── SUM ──► boucla_amp ──► OUT ──┬──► boucla_comp (VRCH, 1.9 V) ──► comp_hi ──┐
         C1a C1b C2                ▲     ▲             ├──► boucla_comp (VRCL, 1.7 V) ──► comp_lo ──┤
         split DAC            VSUM ┘     └ boucla_bias └──► boucla_ovr  (VRH + 10 mV) ──► comp_ov ──┤
         ▲     ▲    ▲                                     boucla_ladder (VRH to VRL)                │
     VRH VRL   │    └──── OUT, through C2 and C1 in feedback                                        │
               └──── smp fb s1o s1s s1v rst pre ahi alo bhi blo ◄── boucla_ctrl (d_cosim) ◄─────────┘
                                                                 clk rst_n start ──► code[9:0] valid
```

## Results

The tables were made by `make results` (tools/results_table.py) from the spec/values.csv of the whole `signoff run` of each configuration, run by .ci/run on a clean clone of commit fee1cae with an empty HOME. "model" marks a figure of the error model fed by block decks at the same corner and seed. "extracted" marks a bench that holds the drawn array, simulated from its extracted layout (capacitance only) with every other block on its schematic. "schematic" marks a bench with no drawn block in it, "configured" a bench of a kit device or of the logic alone, and "layout" the array's own configuration. The area is the drawn array's bounding box. Where a row holds several inputs or samples, the range is given. A dash marks a corner at which the row is not run. The corners are tt at 3.3 V and 27 C, ss at 3.0 V and 0 C with high resistance and capacitance, and ff at 3.6 V and 70 C with low ones, with DVDD at 1.8, 1.62 and 1.98 V. doc/datasheet.md gives the same tables with each row's margin.

signoff/boucla.toml ended in SIGNOFF OPEN. The one failed row is convert_mc, which stands in signoff/pending as out of reach after three recorded attempts (doc/attempts/). The four planted faults were caught: amp_pcascode_on_vbp by amp_gain, bias_startup_sense_on_vbp by bias_start, amp_load_typed_ten_times by dnl_typical through the model's settling term, and ctrl_strobe_early by the controller bench.

| Row | Limit | Unit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| Residue amplifier DC gain, lowest over 1.4 to 2.2 V out | at least 72 | dB | 83.068 | 79.308 | 81.983 | extracted |
| Residue amplifier phase margin on its switched-capacitor load, lowest over its feedback phases | at least 60 | deg | 78.845 | 79.804 | 76.802 | extracted |
| Residue error at the end of the 1 us amplify phase, extracted array with schematic amplifier | at least -0.5, at most 0.5 | LSB | 0.0057005 | 4.6474e-05 | 0.0083378 | extracted |
| Offset sigma of the comparator at VRM + 100 mV, ladder included | at most 20 | mV | 5.6914 | 5.6427 | 5.8652 | schematic |
| Offset sigma of the comparator at VRM - 100 mV, ladder included | at most 20 | mV | 4.9954 | 4.9607 | 5.1489 | schematic |
| Largest \|DNL\| over every code, untrimmed, model fed by transistor benches, worst corner and seed | at most 0.5 | LSB | 0.037358 to 0.15487 | 0.055257 to 0.1745 | 0.034729 to 0.15984 | model |
| Largest \|DNL\|, stretch target | at most 0.25 | LSB | 0.037358 to 0.15487 | 0.055257 to 0.1745 | 0.034729 to 0.15984 | model |
| Modelled DNL of the non-split DAC over that of the split DAC, same capacitors | at least 4 |  | 18.894 to 76.4 | 15.265 to 50.853 | 17.898 to 84.281 | model |
| Largest \|INL\|, endpoint fit, reported only | reported | LSB | 5.8969 to 5.9966 | 5.8469 to 5.9447 | 6.0984 to 6.1994 | model |
| Input-referred thermal noise at 70 C, estimated from .noise and kT/C | at most 0.23 | mV | 0.182 | 0.17922 | 0.18482 | schematic |
| Average power from the analog supply and the VRH, VRL and VSUM sources during one conversion | at most 0.35 | mW | 0.14673 to 0.14715 | – | – | extracted |
| Converted code less the ideal code, DC inputs across full scale, transistors with the controller | at least -12, at most 12 | LSB | -5 to 1 | – | – | extracted |
| Converted code less the ideal code on six DC inputs, every corner | at least -12, at most 12 | LSB | -5 to 1 | -5 to 1 | -5 to 2 | extracted |
| Model code less transistor code on six DC inputs, model fed by block benches at the same corner | at least -1, at most 1 | LSB | 0 to 1 | 0 | 0 to 1 | model |
| Bias generator start-up: time from the supply reaching 90 % until every bias current is within 5 % of its final value | at most 20 | us | 0.39975 | 0.44355 | 0.35993 | schematic |
| Drawn core area (capacitor array, switches, level shifters), reported only | reported | um2 | 2453 | 2453 | 2453 | configured |
| Self-checking controller bench around the behavioural converter: failed checks | at most 0 |  | 0 | – | – | configured |
| Controller outputs that are unknown after reset, Icarus | at most 0 |  | 0 | – | – | configured |
| Worst setup slack of the routed controller, slow and fast corners, 5 % derate | at least 0 | ns | 21.79 | – | – | configured |
| Worst hold slack of the routed controller, slow and fast corners, 5 % derate | at least 0 | ns | 0.1067 | – | – | configured |
| Routing and DRC violations of the routed controller | at most 0 |  | 0 | – | – | configured |
| C0 of the unit gate capacitor, C(V) = C0 (1 + a1 V + a2 V^2) fitted over 1.0 to 1.8 V across it | reported | fF | 100.47 | 100.47 | 99.613 | configured |
| First-order voltage coefficient a1 of the unit gate capacitor | reported | 1/V | 0.29968 | 0.30228 | 0.30769 | configured |
| Second-order voltage coefficient a2 of the unit gate capacitor | reported | 1/V2 | -0.081529 | -0.082663 | -0.083367 | configured |
| Current into the over-range detector's input at OUT = 2.2 V | at most 0.2 | nA | 1.7347e-09 | 8.6736e-10 | 3.4694e-09 | extracted |
| Residue amplifier input-referred offset in the amplify configuration, OUT at VRM, every mismatch sample | reported | mV | -8.8945 to 8.5024 | -9.9353 to 9.3711 | -7.8077 to 7.5803 | extracted |
| Offset sigma of the comparator at VRM + 100 mV, sized for the ninth digit | at most 8 | mV | 5.6914 | 5.6427 | 5.8652 | schematic |
| Offset sigma of the comparator at VRM - 100 mV, sized for the ninth digit | at most 8 | mV | 4.9954 | 4.9607 | 5.1489 | schematic |
| Over-range detector trip point above the VRH pin, every sample | at least 0, at most 20 | mV | 6.9435 to 14.903 | 5.9835 to 14.064 | 8.6465 to 16.546 | schematic |
| Largest voltage across an array capacitor at the end of each phase from F on, normal inputs | at most 1.85 | V | 1.7996 to 1.7996 | 1.7996 to 1.7997 | 1.7995 to 1.7995 | extracted |
| Transient peak across an array capacitor from F on, normal inputs, reported only | reported | V | 1.8168 to 1.8282 | 1.8173 to 1.8303 | 1.8137 to 1.8199 | extracted |
| Converted code less the ideal code at 1.8052 V, fixed mismatch seeds | at least -12, at most 12 | LSB | – | – | -17 to -7 | extracted |
| Code of a 2.205 V input, above VRH by more than any offset of the column | at least 1022, at most 1022 |  | 1022 | 1022 | 1022 | extracted |
| Code of a 1.3 V input, below VRL | at least 0, at most 0 |  | 0 | 0 | 0 | extracted |
| Code at 1.8052 V after a 1.3 V input less the code at 1.8052 V after a 2.205 V input | at least -1, at most 1 | LSB | 0 | 0 | 0 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, over- and under-range inputs | at most 1.85 | V | 1.8243 | 1.8226 | 1.8262 | extracted |
| Transient peak across an array capacitor from F on, over- and under-range inputs, reported only | reported | V | 1.8364 | 1.8327 | 1.8424 | extracted |
| Input-referred offset of the column, model fed by transistor benches, reported only | reported | mV | -10.03 to 18.885 | -11.568 to 20.556 | -8.4178 to 17.218 | model |
| Largest \|DNL\| over every code, model fed by transistor benches, typical corner without mismatch | at most 0.5 | LSB | 0.03517 | – | – | model |

signoff/boucla_capdac.toml, the drawn array on its own, ended in SIGNOFF PASS: DRC with the kit's KLayout deck and with Magic's full rules, LVS, extraction, the planted layout fault (capdac_c1b_unit_typed_c2, caught by LVS), and these rows at 10 seeds. The kit's mismatch models move only the threshold voltage, so the simulated ratio spread is small, and a real array's ratio error would come mostly from how it is drawn. The extraction gives 1.739 and 1.737 fF from the C1a and C1b gate lines to SUM and sd1.

| Row | Limit | Unit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| C1a/C1b - 1 by charge at 1.8 V on the gates and 0.4 V on SUM, extracted array; the kit's mismatch moves only the threshold voltage, so the spread comes mostly from the drawn array | at least -0.05, at most 0.05 | % | -0.0062789 to 0.0064757 | -0.0058801 to 0.0058807 | -0.0068837 to 0.0070812 | layout |
| C1/C2 - 1 (C1 = C1a + C1b) by charge at 1.8 V on the gates and 0.4 V on SUM, extracted array; the kit's mismatch moves only the threshold voltage, so the spread comes mostly from the drawn array | at least -0.05, at most 0.05 | % | -0.0047507 to 0.0076022 | -0.0079381 to 0.0045084 | -0.0086206 to 0.0039587 | layout |

![boucla_capdac layout](doc/boucla_capdac_layout.png)

The array is one column of ten units, 17.9 um by 137 um (layout/boucla_capdac.py, picture written by the same script): dummy C2 C1a C1b C2 C2 C1b C1a C2 dummy from the bottom, with SUM and sd1 on the left, shielded by VSS, and the mirrored gate lines on the right. The SUM switches sit below the units, and the eight level shifters with the transmission gates they drive above them.

![DNL and INL](doc/boucla_dnl.png)

The model's largest DNL is 0.175 LSB, at ss and the worst of ten seeds, where the comparators' trip points set the ninth digit's odd codes. The non-split DAC on the same capacitors gives 15 to 84 times more. The INL is the smooth bow that the C-V curve of the gate capacitors leaves with a split DAC, about 6 LSB.

![Code error against input](doc/boucla_code_error.png)

On transistors the code error runs from 0 LSB at the bottom through -5 LSB near mid-scale to +1 or +2 LSB at the top, and the model, fed only by block decks at the same corner, gives the same code or one more at all eighteen agree inputs. At the end of every phase from F on, the largest capacitor voltage was 1.7997 V for normal inputs and 1.826 V in the over-range run, and the transient peaks, on the switching edges, were 1.83 and 1.842 V.

The amplifier's offset is the open item of this circuit. It reaches the input about twice, once in F and once through the amplify phases, so the column's input-referred offset spans -11.6 to +20.6 mV over the 30 seeds of model_dnl, and it takes two of the three convert_mc seeds at ff to -17 and -13 LSB (the third gives -7). For the same reason the over-range input of 2.205 V is not above VRH by more than every seed's offset (signoff/pending, doc/failures.md).

## CI time

The whole .ci/run of fee1cae took 23 min 16 s on 8 cores and 147.1 CPU-minutes (8714 s of user and 112 s of system time, all of it counted by /usr/bin/time). The run of 1b968c8 just before it, with the same benches and the same figures, took 20 min 1 s and 136.3 CPU-minutes. On 2 cores it would take about 75 minutes by that CPU time; it was not run there. Summed wall time of each bench's runs in the run of fee1cae, from the start of each run to its log's last write, which bounds its CPU time from above while eight runs share the machine:

| Bench | Runs | Minutes | Each |
|---|---|---|---|
| agree (a conversion and the model's block decks) | 18 | 41.2 | 137 s |
| convert | 26 | 31.2 | 72 s |
| model_dnl | 31 | 28.1 | 54 s |
| comp_offset | 90 | 14.7 | 10 s |
| overrange | 3 | 12.4 | 4.1 min |
| ovr_offset | 90 | 12.1 | 8 s |
| amp_offset | 90 | 5.4 | 4 s |
| settle | 3 | 4.2 | 84 s |
| ctrl_flow (OpenROAD on 2 cores) | 1 | 2.6 | 157 s |
| amp_loop, amp_dc, bias_start, noise, cv, ctrl_bench | 16 | 3.0 | |
| faults (four, each rerun once) | 4 | 1.0 | the check's own wall time |
| boucla_capdac.toml, whole | | 0.4 | |

On a quiet machine at tt, one agree run took 46 s of CPU for its conversion and 48 s for its block decks, and one model_dnl run 45 s for its decks and 0.3 s for the model itself. One extracted conversion took 61 s of CPU at tt on a quiet machine, against 100 s with the configuration's reltol of 1e-4, so convert and overrange set reltol = 1e-3 in their decks. At tt the six convert_all inputs gave the same codes at both tolerances. At ss and ff seven of the twelve inputs were also run at 1e-4, with the earlier 24/1 input pair, and gave the same codes, and the other five were not run.

What is not met is listed in signoff/pending, which CI prints before the verdict.

## Error model

The model in model/ converts inputs by charge conservation on SUM, phase by phase, with each capacitor holding Q(V) = C0 (V + a1 V^2/2 + a2 V^3/3) (model/README.md). Its parameters come from block decks that model_dnl and agree run at signoff's corner and mismatch seed: the gate capacitor's C-V fit (cv), C1a, C1b and C2 by charge on the extracted array (cap_ratio) with SUM's own capacitance (benches/model/sum_cap.sp), the amplifier's gain at seven output levels (amp_dc), both comparator trip points with the ladder (comp_offset, 8 halvings), the noise (noise), and one short transient of the column (benches/model/step.sp) that gives the references at the pins, three offsets (F, A(1) and the later amplify phases), the settling share and the drift. model_dnl prints DNL, INL and the non-split DAC's DNL ratio, and agree converts each of six inputs on transistors and in the model at the same corner. The rows dnl, dnl_stretch, nonsplit_ratio and inl run model_dnl with 10 seeds at each corner, and dnl_typical once at tt without mismatch, for the planted fault that the model must see.

## Controller flow

flow/run_flow.sh takes boucla_ctrl through OpenROAD-flow-scripts on sky130hd at 20 MHz, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate in flow/constraint.sdc. The ctrl_flow bench (tools/flow_figures.py) runs it, times the routed database with its parasitics at each corner on its own, counts the detailed router's DRC markers, and prints setup_slack_ns, hold_slack_ns and route_violations. The flow reads FLOW_HOME and PDK_ROOT from the environment.

## Blocks

| Block | File | Circuit |
|---|---|---|
| boucla_bias | cells/boucla_bias.spice | beta multiplier with res_high_po, start-up, wide-swing cascode references |
| boucla_amp | cells/boucla_amp.spice | PMOS-input folded cascode with a 96/2 pair, cascoded PMOS mirror, 0.52 pF MIM on OUT |
| boucla_ladder | cells/boucla_ladder.spice | eight 25 kOhm res_high_po segments, decoupled taps at 1.7 and 1.9 V |
| boucla_comp | cells/boucla_comp.spice | double-tail comparator, NMOS pair, strobe level shifter, SR latch on DVDD |
| boucla_ovr | cells/boucla_ovr.spice | static two-stage over-range detector, weak-inversion pair of 20/25, about 10 mV above VRH |
| boucla_lvlshift | cells/boucla_lvlshift.spice | cross-coupled DVDD to AVDD shifter with both outputs |
| boucla_capdac | cells/boucla_capdac.spice, layout/boucla_capdac.py | 2 + 2 + 4 units of 125 fF, transmission gates, matched s1s and s1v, drawn |
| boucla_adc | cells/boucla_adc.spice | the column, wiring only |
| boucla_ctrl | rtl/boucla_ctrl.sv | phase sequencer, over-range hold and shift-add of nine digits, 385 clocks |

The benches in benches/ are plain ngspice decks, apart from model_dnl and agree, which run the decks in benches/model/ with some of the others through tools/blockdecks.py, and the controller's ctrl_bench and ctrl_flow. The gm/ID tables that set the first sizes are built by `make gmid` into build/gmid/. doc/datasheet.md is the column's datasheet. doc/design_review.rst holds the review findings and what covers each, doc/failures.md the design failures, doc/overrange.md the over-range limit and doc/crossings.md the crossings of the ranges.

## Use

```
make demo       # three conversions at typical, printed as a table of input, code, ideal code and error
make layout     # build/gds/boucla_capdac.gds and doc/boucla_capdac_layout.png
make check      # the project's tests and every configuration in signoff/
make crossings  # each block's shortest bench at the crossings of the ranges, outside CI (about 27 CPU-minutes)
make plots      # the datasheet's plots from a whole run (PLOT_RUN=build/signoff/boucla), needs matplotlib
python3 -m model PARAMS.json --convert 1.8052   # the model on its own, from a run's params.json
```

`make check` runs the Python tests (pytest), the controller's Icarus test, builds the layout and runs `signoff run` on signoff/boucla.toml and signoff/boucla_capdac.toml. The project needs the sign-off command `signoff`, with ngspice 45 (with XSPICE and the ivlng d_cosim library), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout, Magic, Netgen, numpy, gdstk and the sky130A PDK under PDK_ROOT. `make plots` also needs matplotlib, which CI does not install. Only a last line of SIGNOFF PASS from signoff is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
