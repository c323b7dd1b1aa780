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

The tables were made by `make results` (tools/results_table.py) from the spec/values.csv of the whole `signoff run` of each configuration, run by .ci/run on a clean clone of commit 97a29da with an empty HOME. "model" marks a figure of the error model fed by block decks at the same corner and seed. "extracted" marks a bench that holds the drawn array, simulated from its extracted layout (capacitance only) with every other block on its schematic. "schematic" marks a bench with no drawn block in it, "configured" a bench of a kit device or of the logic alone, and "layout" the array's own configuration. The area is the drawn array's bounding box. Where a row holds several inputs or samples, the range is given. A dash marks a corner at which the row is not run. The corners are tt at 3.3 V and 27 C, ss at 3.0 V and 0 C with high resistance and capacitance, and ff at 3.6 V and 70 C with low ones, with DVDD at 1.8, 1.62 and 1.98 V. doc/datasheet.md gives the same tables with each row's margin.

signoff/boucla.toml ended in SIGNOFF PASS, with every row met at every corner and seed. The four planted faults were caught: amp_pcascode_on_vbp by amp_gain, bias_startup_sense_on_vbp by bias_start, amp_load_typed_ten_times by dnl_typical through the model's settling term, and ctrl_strobe_early by the controller bench. signoff/pending holds two items, both about the sign-off command ('tool:'): the gate capacitors' oxide mismatch, which its models leave out and which the error model draws instead, and the list of agree's inputs, which it writes into the deck header.

| Row | Limit | Unit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| Residue amplifier DC gain, lowest over 1.4 to 2.2 V out | at least 72 | dB | 85.891 | 82.496 | 83.856 | extracted |
| Residue amplifier phase margin on its switched-capacitor load, lowest over its feedback phases | at least 60 | deg | 73.699 | 74.784 | 71.123 | extracted |
| Residue error at the end of the 1 us amplify phase, extracted array with schematic amplifier | at least -0.5, at most 0.5 | LSB | 0.0020876 | -0.00089417 | 0.0035953 | extracted |
| Offset sigma of the comparator at VRM + 100 mV, ladder included | at most 20 | mV | 5.6881 | 5.6418 | 5.8415 | schematic |
| Offset sigma of the comparator at VRM - 100 mV, ladder included | at most 20 | mV | 5.0078 | 4.9616 | 5.1545 | schematic |
| Largest \|DNL\| over every code, untrimmed, model fed by transistor benches, worst corner and seed | at most 0.5 | LSB | 0.066497 to 0.16543 | 0.060131 to 0.15213 | 0.062407 to 0.16802 | model |
| Largest \|DNL\|, stretch target | at most 0.25 | LSB | 0.066497 to 0.16543 | 0.060131 to 0.15213 | 0.062407 to 0.16802 | model |
| Modelled DNL of the non-split DAC over that of the split DAC, same capacitors | at least 4 |  | 17.291 to 43.321 | 18.46 to 47.706 | 16.72 to 49.633 | model |
| Largest \|INL\|, endpoint fit, reported only | reported | LSB | 5.7535 to 6.002 | 5.7261 to 5.951 | 5.9593 to 6.2115 | model |
| Input-referred thermal noise at 70 C, estimated from .noise and kT/C | at most 0.23 | mV | 0.11399 | 0.11263 | 0.11516 | schematic |
| Average power from the analog supply and the VRH, VRL and VSUM sources during one conversion | at most 0.35 | mW | 0.15926 to 0.16023 | – | – | extracted |
| Converted code less the ideal code, DC inputs across full scale, transistors with the controller | at least -12, at most 12 | LSB | -5 to 1 | – | – | extracted |
| Converted code less the ideal code on six DC inputs, every corner; the error of largest magnitude, from agree's transistor conversions | at least -12, at most 12 | LSB | -5 | -5 | -5 | extracted |
| Model code less transistor code on six DC inputs, model fed by block benches at the same corner; the difference of largest magnitude, one run converting the six in turn | at least -1, at most 1 | LSB | 1 | 0 | 0 | model |
| Bias generator start-up: time from the supply reaching 90 % until every bias current is within 5 % of its final value | at most 20 | us | 0.54648 | 0.59701 | 0.49542 | schematic |
| Drawn core area (capacitor array, switches, level shifters), reported only | reported | um2 | 4019.3 | 4019.3 | 4019.3 | configured |
| Self-checking controller bench around the behavioural converter: failed checks | at most 0 |  | 0 | – | – | configured |
| Controller outputs that are unknown after reset, Icarus | at most 0 |  | 0 | – | – | configured |
| Worst setup slack of the routed controller, slow and fast corners, 5 % derate | at least 0 | ns | 21.79 | – | – | configured |
| Worst hold slack of the routed controller, slow and fast corners, 5 % derate | at least 0 | ns | 0.1067 | – | – | configured |
| Routing and DRC violations of the routed controller | at most 0 |  | 0 | – | – | configured |
| C0 of the unit gate capacitor, C(V) = C0 (1 + a1 V + a2 V^2) fitted over 1.0 to 1.8 V across it | reported | fF | 200.96 | 201.2 | 199.05 | configured |
| First-order voltage coefficient a1 of the unit gate capacitor | reported | 1/V | 0.28807 | 0.28938 | 0.29709 | configured |
| Second-order voltage coefficient a2 of the unit gate capacitor | reported | 1/V2 | -0.077848 | -0.078574 | -0.080013 | configured |
| Current into the over-range detector's input at OUT = 2.2 V | at most 0.2 | nA | 0 | 0 | 0 | extracted |
| Residue amplifier input-referred offset in the amplify configuration, OUT at VRM, every mismatch sample | reported | mV | -4.1003 to 2.2699 | -4.2805 to 2.4119 | -3.9062 to 2.0777 | extracted |
| Residue error at the end of the 1 us amplify phase against OUT 10 us later, without the drift correction, reported only | reported | LSB | 0.0036138 | -0.0018244 | -0.21677 | extracted |
| Offset sigma of the comparator at VRM + 100 mV, sized for the ninth digit | at most 8 | mV | 5.6881 | 5.6418 | 5.8415 | schematic |
| Offset sigma of the comparator at VRM - 100 mV, sized for the ninth digit | at most 8 | mV | 5.0078 | 4.9616 | 5.1545 | schematic |
| Over-range detector trip point above the VRH pin, every sample | at least 0, at most 20 | mV | 6.7334 to 15.183 | 5.7634 to 14.233 | 8.4464 to 16.886 | schematic |
| Converted code less the ideal code at 1.8052 V, fixed mismatch seeds | at least -12, at most 12 | LSB | – | – | -9 to -3 | extracted |
| Code of a 2.24 V input with fixed mismatch seeds, above VRH by more than the column's worst offset and under the 2.25 V input limit | at least 1022, at most 1022 |  | – | – | 1022 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, 2.24 V input, fixed mismatch seeds | at most 1.85 | V | – | – | 1.8397 to 1.8406 | extracted |
| Code of a 2.205 V input, above VRH by more than any offset of the column | at least 1022, at most 1022 |  | 1022 | 1022 | 1022 | extracted |
| Code of a 1.3 V input, below VRL | at least 0, at most 0 |  | 0 | 0 | 0 | extracted |
| Code at 1.8052 V after a 1.3 V input less the code at 1.8052 V after a 2.205 V input | at least -1, at most 1 | LSB | 0 | 0 | 0 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, over- and under-range inputs | at most 1.85 | V | 1.8245 | 1.8229 | 1.8262 | extracted |
| Transient peak across an array capacitor from F on, over- and under-range inputs, reported only | reported | V | 1.828 | 1.8258 | 1.8286 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, normal inputs | at most 1.85 | V | 1.7996 | 1.7997 | 1.7995 | extracted |
| Transient peak across an array capacitor from F on, normal inputs, reported only | reported | V | 1.8372 | 1.8416 | 1.8303 | extracted |
| Input-referred offset of the column, model fed by transistor benches, reported only | reported | mV | -4.3685 to 3.9531 | -4.9484 to 4.2974 | -3.6806 to 3.5636 | model |
| Largest \|DNL\| over every code, model fed by transistor benches, typical corner without mismatch and so without the oxide term | at most 0.5 | LSB | 0.038269 | – | – | model |
| C1a/C1b - 1 from the gate capacitors' oxide-thickness mismatch, drawn per unit from the kit's coefficient and the seed, not simulated, reported only | reported | % | -0.079151 to 0.078921 | -0.079151 to 0.078921 | -0.079151 to 0.078921 | model |
| C1/C2 - 1 from the gate capacitors' oxide-thickness mismatch, drawn per unit from the kit's coefficient and the seed, not simulated, reported only | reported | % | -0.059552 to 0.054292 | -0.059552 to 0.054292 | -0.059552 to 0.054292 | model |
| Largest \|DNL\| of the dnl row's runs without the drawn oxide term, capacitors as the extracted array simulates, reported only | reported | LSB | 0.036758 to 0.11384 | 0.041216 to 0.1123 | 0.035586 to 0.11569 | model |

signoff/boucla_capdac.toml, the drawn array on its own, ended in SIGNOFF PASS: DRC with the kit's KLayout deck and with Magic's full rules, LVS, extraction, the planted layout fault (capdac_c1b_unit_typed_c2, caught by LVS), and these rows at 10 seeds. The kit's continuous models leave out the oxide-thickness mismatch of MOS devices, so these ratios show only what the drawing adds (and threshold mismatch seen through the C-V slope). A real array's ratio error comes mostly from the capacitors' own random mismatch, which model_dnl draws per unit from the kit's coefficient (rows oxide_c1a_c1b and oxide_c1_c2 above, from the model: up to 0.079 % and 0.060 %, against at most 0.015 % here on the extracted layout).

| Row | Limit | Unit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| C1a/C1b - 1 by charge at 1.8 V on the gates and 0.4 V on SUM, extracted array: what the drawing adds. The capacitors' own random mismatch is not in the kit's models, and the error model carries it | at least -0.05, at most 0.05 | % | -0.0039643 to 0.0054511 | -0.0044533 to 0.0059379 | -0.0034785 to 0.0059632 | layout |
| C1/C2 - 1 (C1 = C1a + C1b) by charge at 1.8 V on the gates and 0.4 V on SUM, extracted array: what the drawing adds. The capacitors' own random mismatch is not in the kit's models, and the error model carries it | at least -0.05, at most 0.05 | % | 0.0030089 to 0.0096993 | -0.0094798 to -0.0028001 | 0.0077484 to 0.014955 | layout |

![boucla_capdac layout](doc/boucla_capdac_layout.png)

The array is one column of eighteen units of nfet_01v8 5.4 um by 6 um, 17.9 um by 224.5 um (layout/boucla_capdac.py, picture written by the same script): from the bottom dummy, C2 C1a C1b C2 C1b C2 C2 C1a, then the mirror image C1a C2 C2 C1b C2 C1b C1a C2, and a dummy, so that C1a and C1b have four units each and C2 eight, about 1 pF and 2 pF, with a common centroid. SUM and sd1 run on the left, shielded by VSS, and the mirrored gate lines on the right. The SUM switches sit below the units, and the eight level shifters with the transmission gates they drive above them.

![DNL and INL](doc/boucla_dnl.png)

The model's largest DNL is 0.168 LSB, at ff with seed 3, with the oxide term drawn for every unit; the same runs without it give 0.116 LSB at most. The non-split DAC on the same capacitors gives 17 to 50 times more. The INL is the smooth bow that the C-V curve of the gate capacitors leaves with a split DAC, about 6 LSB.

![Code error against input](doc/boucla_code_error.png)

On transistors the code error runs from 0 LSB at the bottom through -5 LSB near mid-scale to +1 or +2 LSB at the top, and the model, fed only by block decks at the same corner, gives the same code at seventeen of the eighteen agree inputs and one more at the other (tt). At the end of every phase from F on, the largest capacitor voltage was 1.7997 V for normal inputs, 1.8262 V in the over-range run, and 1.8406 V for a 2.24 V input with mismatch; the transient peaks, on the switching edges, were 1.842 V and 1.829 V in the first two.

The residue amplifier's offset spans -4.28 to +2.41 mV over its 90 seeds, and the column's input-referred offset -4.95 to +4.30 mV over the 30 seeds of model_dnl. The three convert_mc seeds at ff convert 1.8052 V at -9 to -3 LSB, and a 2.24 V input, above VRH by more than any of those offsets, gives 1022 at each seed.

## CI time

The whole .ci/run of 97a29da took 38 min 41 s on 8 cores and 14161 s of CPU (13907 s user and 254 s system, counted by /usr/bin/time). One extracted conversion at tt (`signoff sim signoff/boucla.toml convert --corner tt --at vin=1.8052 --samples 0 -j 1`) took 115.5 s of CPU on the same machine in the same session, so the run costs 122.7 conversions; CI's budget is 130. On two cores of that speed it would take about 118 minutes; it was not run there. CPU of each bench in that run, summed over the processes whose working folder was the bench's run folder, sampled once a second (13786 s in all, the rest in processes that ended within a second and in pip and apt):

| Bench | Runs | CPU (s) | Each (s) |
|---|---|---|---|
| model_dnl (the model's block decks and the model) | 31 | 4040 | 130 |
| agree (six conversions and the model's block decks, once a corner) | 3 | 2940 | 980 |
| convert (eleven inputs at tt, three seeds at 1.8052 V and three at 2.24 V at ff) | 17 | 2406 | 142 |
| overrange (four conversions a run) | 3 | 1613 | 538 |
| ovr_offset | 90 | 708 | 7.9 |
| settle | 3 | 506 | 169 |
| comp_offset | 90 | 432 | 4.8 |
| ctrl_flow (OpenROAD) | 1 | 259 | 259 |
| faults (four, each rerun once) | 4 | 177 | |
| amp_offset | 90 | 164 | 1.8 |
| amp_loop | 3 | 104 | 35 |
| bias_start | 3 | 91 | 30 |
| boucla_capdac.toml (cap_ratio 30 runs, DRC, LVS, extraction, its fault) | | 104 | |
| amp_dc, noise, cv, ctrl_bench | 9 | 54 | |

A conversion inside the run took about 140 s of CPU, against 115.5 s alone, because eight simulations share the machine's caches. Alone on the machine, the block decks of one model_dnl run (tt, seed 3, that run's netlists) took 87 s of CPU: 42 s the trips deck, 28 s the step deck, 12 s amp_dc and 5 s the other four.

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
| boucla_comp | cells/boucla_comp.spice | double-tail comparator, NMOS pair, strobe level shifter, SR latch on DVDD |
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
make crossings  # each block's shortest bench at the crossings of the ranges, outside CI (about 27 CPU-minutes)
make plots      # the datasheet's plots from a whole run (PLOT_RUN=build/signoff/boucla), needs matplotlib
python3 -m model PARAMS.json --convert 1.8052   # the model on its own, from a run's params.json
python3 -m model PARAMS.json --cds 2.15:1.45    # the model's CDS result, reset code less signal code
python3 -m tools.duty_power build/signoff/boucla/spec/values.csv   # average power at a capsule's frame rates
```

`make check` runs the Python tests (pytest), the controller's Icarus test, builds the layout and runs `signoff run` on signoff/boucla.toml and signoff/boucla_capdac.toml. `make demo` and `make check` first install, with pip into the Python that PYTHON names (python3 unless set), any of the packages they import that is missing: pytest, numpy and gdstk. The project needs the sign-off command `signoff`, with ngspice 45 (with XSPICE and the ivlng d_cosim library), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout, Magic, Netgen and the sky130A PDK under PDK_ROOT. `make plots` also needs matplotlib, which CI does not install. Only a last line of SIGNOFF PASS from signoff is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
