# Design failures

Each failure met while building the column, with its cause and the fix taken. The figures come from the schematic, by the bench named in each note, run by hand or with `signoff sim` while the block was designed. The blocks have changed since, so the current figures are those in the README.

## Column

**Above full scale the residue runs away.** With vin = 2.2023 V, 3 LSB above VRH, every digit is 2 and the excess over VRH doubles each cycle. At ff the convert bench saw OUT reach 3.30 V and 2.79 V across C1a, C1b and C2, far beyond the 1.8 V oxide. The code itself saturates correctly at 1022, so no convert row catches it. A passive clamp that starts just above VRH would load OUT while it sits at VRH in normal operation. The column now has an over-range detector, and the controller holds OUT and SUM at their reset levels once it trips (doc/overrange.md).

**The first over-range detector tripped at 23 to 31 mV above VRH, where 12 mV was designed.** It was a double-tail comparator like boucla_comp with a skewed pair four times the size. In short transients run by the over-range review (schematic blocks, extracted array, nominal devices), its kickback pulled OUT down by 55 to 75 mV at each strobe while the VRH pin, behind 100 ohm, hardly moved, so the kick and not the skew set the threshold. An input of 2.228 V at ff then put 1.856 V across C2 before the detector tripped. The detector is now a static two-stage comparator with no kickback, whose threshold ovr_offset measures as a DC figure.

**OUT ran open-loop from 2.2 V to about 2.48 V before F.** One signal, rst, released both the SUM reset and the OUT preset two clocks before F, and with SUM released the amplifier runs open loop. At the start of F every gate then jumped to 2.48 V and C1a saw 1.84 V. The OUT preset is now its own signal, pre, released as F begins.

**C1a carried 1.816 V for one clock after each DAC opening.** The DAC transmission gate at VRH, whose PMOS half dominates near 2.2 V, injects charge onto the gate line as it opens, in the one-clock gap where both the gate line and sd1 float (convert at tt, vin = 1.5 V, round 3). The excess lasts one clock, ends when s1o and s1v close, and stays well under 1.85 V, so it is reported as the transient peak beside the capacitor-voltage row, which is judged at the end of each phase.

**cap_ratio could not read C1 at ss on the array of four times the gate area.** Its check that C1, stepped whole, equals C1a plus C1b to 1e-4 failed at ss sample 6 (2020.59 against 2020.84 fF), and every ss sample was short by 4e-5 to 1.2e-4. At 300 ns C1's charge was still 0.6 % short of its value at 390 ns, a time constant near 20 ns. The s1s switch, an nfet_01v8 of W = 0.5 with 4.8 kOhm at ss and 0 C, now carried 2 pF where it had carried 0.5 pF. With s1s at W = 2 (0.85 kOhm) the same sample agreed to the printed digits, so s1s, s1v and rst were all made W = 2. That brings their time constants back under those of the smaller array and keeps their injection on SUM, in volts, about as it was. A tighter reltol did not help (1e-5 gave the same shortfall).

**With AVDD up and DVDD absent the column tied VIN, OUT and VRH together.** The unpowered bench on the level shifters without a hold device (tt, schematic, a scratch copy) drew 132 uA from VRH, 50 uA from VIN and 1.38 mA from AVDD. With in and inb both low nothing decides a cross-coupled shifter, so its output inverters sat near mid-rail and both halves of every transmission gate conducted. Each shifter now has an NMOS on its latch node, gated by hold, which boucla_power raises while DVDD is absent.

**The first DVDD sense drew current in every state.** It was a long PMOS gated by DVDD against an NMOS, and its PMOS always had AVDD - DVDD, 1.0 V or more, on its gate: 59 to 411 nA from AVDD with DVDD present over the corners and crossings (schematic sweep), and 212 nA at ff in standby, 43 % of the standby row. The sense is now a diode and a PMOS in series, which run in weak inversion with DVDD present, feeding a small latch with DVDD as its input. With two diodes, lost reached only 1.45 to 1.6 V at ss and 0 C, and the latch hung half-way drawing 4.6 uA, because three PMOS thresholds no longer fit in 3.0 V. One diode at L = 4 drew 18 nA at ff, 70 C, 3.6 V against 1.62 V, and L = 10 brings it to 6.5 nA.

**A CDS pair's operating point fell back on a transient one.** With the analog disabled and every switch open in reset, SUM, OUT and the gate lines had nothing but junctions and gmin of 1e-15 to hold them, and in the first cds run (tt, schematic array) gmin and source stepping failed. The controller now parks the array in reset, and the same deck converges by dynamic gmin stepping. Every node of the column is then held while rst_n is low.

**agree lost a conversion at ss to its operating point.** In the first clean-clone CI run of this work, the sixth conversion of agree at ss (2.1706 V) stopped before its transient with "Too many analog/event-driven solution alternations". With en low every bias line sits at a rail, and at 0 C several inner nodes (the amplifier's tail, the comparators' tails, the detector's mirror) are held only by leakage, so with gmin at 1e-15 every stepping method failed and ngspice fell back on a transient operating point each time. Each fallback settled the comparators' set-reset latches, which nothing decides with the strobe low, a little differently, their outputs crossed the input bridges' threshold one way or the other, and the event-driven side asked for another solution, 35 times. The controller's outputs were also mid-rail there, because Icarus leaves every register unknown until a clock edge takes rst_n. Each comparator's latch is now cleared while runb is high, and the controller's wrapper drives the reset state until the controller has taken its reset, as silicon with rst_n low from power-up would. The same deck then accepts its second fallback and converts. In the CI run of c02a213 the cds pair and the overrange run at ss still reached their operating point only by that fallback, which signoff notes. Both start with the column powered down, and the controller wakes it for 2 us before the first conversion, so no decision depends on that point. Holding every inner node of the amplifier, the comparators and the detector while powered down would let the operating point converge, at the cost of a device on each high-impedance node, and was not done.

**The full-swing CDS pair sampled a moving column line.** sig fell on the same edge that opens smp, and the bench's pixel follows sig at once, while the sampling gate opens a level shifter's delay later. The cds post script found VIN at 1.544 V where 1.45 V was meant (tt, schematic array). The code itself came out right, because rst had opened a clock earlier, but a real column line that moves after sig falls would push SUM. sig now stays high through clock 21 of the signal conversion, one clock after smp opens.

**The unpowered bench's peaks were coupled charge, not conduction.** With the controller parking the array in reset, the parked switches close as DVDD rises, and OUT and the gate lines move from about 0.1 V to VRL. The bare peaks were 2.2 uA on VRH and 1.4 uA on VIN at tt (extracted array), about 10 fC and 7 fC. Conduction through a switch would last, so the rows take the largest 100 ns average, which leaves the pins' own charging on their 1 us ramps, 0.42 uA on VRH, and print the peaks beside them.

## Residue amplifier and bias

**Gain fell to 51 dB at ss with OUT at 1.4 V.** Impact-ionisation current in the PMOS cascodes left through a well tied to AVDD. Each cascode now sits in its own well, tied to its source.

**Hand runs showed 81 dB where signoff showed 51 dB.** signoff's start-up file sets ngbehavior=hsa, which turns that substrate current on. Hand runs now use the same start-up file.

**Noise of 0.31 mV, over the limit.** The sinks ran at gm/ID 6 and the loop was wide. The sinks now run at gm/ID 4.4 and 0.52 pF of MIM sits on OUT, which gives 0.18 mV and lifts the phase-F margin from 67 to 80 degrees.

**50 dB at OUT = 2.2 V at ff, 70 C and 3.0 V.** vbpc put 0.6 V across the PMOS mirror and left the output cascode only 0.2 V. The mirror went from W = 10 to 14 and the vbpc replica from L = 3 to 1.6, giving 76.5 dB there.

**Sinks drew 18 uA instead of 15 uA.** The narrow bias diode (W = 1.2) carried less current than its width ratio implied. It is now W = 1.5, with the resistor retuned.

**The noise bench read NaN.** The comparators' latch devices, which are on while the strobe is low, read negative noise. The comparators are left off OUT in the noise deck only.

**The operating point for .noise did not converge.** The deck now gives .nodeset on OUT and SUM.

**bias_start read 71 us on a circuit that had settled.** In ngspice control code `>` inside `let` is output redirection, not a comparison. The comparisons are now made inside `if`.

**amp_loop's operating points failed with the extracted array.** In phase F from OUT = 1.8 V on, at ss with the default gmin and at tt with a gmin of 1e-11 S, gmin and source stepping failed and the solution was NaN. The DC servo was an unbounded controlled source, v(vsum) + 100 (OUT - target), so a Newton step with OUT far off put SUM a hundred volts below ground and forward-biased the junctions on SUM. The servo in amp_loop and amp_dc is now bounded to 0.5 V about VSUM by a tanh with the same slope at the solution.

**The amplifier's offset takes mismatch conversions outside the convert limit.** C1 is sampled against VSUM in H while SUM sits at VSUM + Vos in A, so every amplify phase adds Vos to the residue and F adds it once more, about 2 Vos at the input. amp_offset gave 5.0 mV sigma and 11.5 mV at worst over 30 seeds, and convert at 1.8052 V with three seeds at tt gave +9, -17 and -19 LSB where the nominal column gives -5 LSB (make demo, schematic amplifier, extracted array). Three attempts are recorded:

1. The first amplifier, a 24/1 input pair: 5.0 mV sigma, the conversions above.
2. Input offset storage, 4 pF between SUM and the amplifier's input with a switch from OUT closing the amplifier in unity gain during S. It was drawn up, given a fresh review (doc/design_review.rst, Z1 to Z4) and built as far as amp_loop, which showed the flaw: in unity gain OUT sits at VSUM + Vos, near 0.4 V, where the folded cascode's NMOS output stage is in triode. The auto-zero loop had 24 dB of gain at 1 kHz at tt, so it would store an offset at the wrong operating point, not the one at 1.4 to 2.2 V. It was taken out again. A level shift of about 1.4 V in the auto-zero path would mend it, but a resistive shift puts a pole in the loop that leaves no margin.
3. A 96/2 input pair, four times the area with more gm: 3.9 mV sigma and 8.9 mV at worst (amp_offset, 30 seeds, tt). The PMOS mirror (12 mV um on 14/2) and the NMOS sinks (8.2 mV um on 6/4) now set about 2.5 mV of it, and neither can grow much without moving the bias generator or the output swing at 3.0 V.
4. Long sinks, a larger mirror and a wider pair. A sensitivity run showed that the 96/2 pair sits in moderate inversion (gm/ID 15.7) and gave only 19 % of the variance, the sinks 29 % and the mirror 52 %. The sinks went to 18/12 on a vbn diode of their own at L = 12, the mirror to 28/4 and then the pair to 192/2. amp_offset gave 1.49, 1.58 and 1.38 mV sigma at tt, ss and ff, 4.3 mV at worst, and convert_mc at ff gave -10, -2 and -8 LSB, within the limit (signoff sim on the netlists of that change, schematic blocks and extracted array).

The four attempts are recorded in doc/attempts/. The fourth met convert_mc, so the row no longer names them as out of reach. Seed 1 is 2 LSB inside the limit, and the column keeps a few LSB of offset, which digital CDS would remove.

**The conversion after an under-range input came out 0.3 mV high.** With the 18/12 sinks on the core's own diode, overrange at ff gave 514 for 1.8052 V after 1.3 V and 513 after 2.205 V, 1 LSB apart, where the 6/4 sinks gave the same code twice. During an under-range conversion OUT sits near 0 V with the sinks in triode, and when pre lifts OUT at the next S the change in their gate charge kicked vbn up by 47 mV. Inside the beta multiplier's loop vbn took about 0.4 us to settle the 1 pF of the new sinks, so about 1 mV was left in F (a two-conversion run of the overrange deck at ff with the bias nodes saved). The sinks now take vbn from a diode of their own, xn4 with its own copy xp4 of the core current. vbn then settles within 0.5 us, and the two codes are equal again, with residues that agree within 4 uV at the input.

**The standby supply current rang from step to step.** In the first standby run (tt, schematic) the AVDD current swung between about +1.6 and -1.8 uA on alternate 10 ns steps around a mean of 0.12 uA, the trapezoidal rule's ringing. The averages were right but no single reading was. The deck uses Gear integration and 100 ns steps, which also cut its CPU from 22 to 10 s.

**Two idle comparators drew 23 uA at tt and 85 uA at ff from DVDD.** The operating point left each latch balanced, which silicon would not hold. standby strobes once before parking, as the last conversion would have.

**Power-down lifts two cascode-replica nodes past the rails.** After en falls, py in the bias generator reached 3.70 V, 0.4 V above AVDD, and nx -0.16 V at tt (standby, schematic). They are source nodes, not gates, cannot start the core, and their junctions draw under 1 nA, so no hold was added.

**A woken case that never powered down would read a start-up time.** With the vbp hold wired to core (the planted fault), the core carried 1585 % of its final current before the wake, and bias_start still found a settling time. The woken case now gives no figure when any bias current before the wake exceeds 1 % of its final value.

## Comparators, ladder and level shifter

**The comparator repeated its last decision**, even with 100 mV at its input. A plain clocked tail emptied fn and fp in about 1 ns, before the latch tail turned on through the shifter about 0.7 ns later. An always-on long device (W = 0.42, L = 4) in series with the tail switch now makes fn and fp take about 3 ns to fall.

**comp_offset's sigma moved when the ladder gained its power-down switch.** The low comparator's sigma went from 4.52 to 5.60 mV at tt over 30 seeds (schematic). A copy with the switch in place but shorted gave the same 5.60 mV, so the change came from fresh mismatch draws: a device added earlier in the netlist moves every later draw, and each seed becomes another sample. Seed for seed the switch itself moved the trip points by 0 to -0.39 mV, its expected tap shift. Circuits are compared by their sigma and their nominal runs, not seed by seed.

**The strobe kicked the bare ladder tap by about 230 mV** and gave wrong decisions. About 1 pF of MIM on each tap holds the kick near 20 mV.

**The offset bench compared silently wrong.** `>` and `<` inside `let` are file redirection in ngspice control code. The bench uses `gt` and `lt`.

**Offset sigma came too close to 8 mV.** With a W = 2, L = 2 pair the sigma was 7.28 mV at ff. A W = 3, L = 2 pair, latch PMOS at W = 2, L = 1 and switches at L = 1 give 5.87 mV. Kickback rose from 14 to 21 fC.

**The level shifter's input inverter leaked 54 nA at ff and 70 C** with L = 0.15. L = 0.35 brings it to 6 pA or less.

## Controller and d_cosim

**d_cosim dropped the first rise of some outputs.** In one tt deck rst, s1o and three code bits never switched, on every rerun. d_cosim never initialises its copy of the last value sent on each output, so a first change that matches the stale copy is not sent. The wrapper now drives every output to z from 0.1 to 0.2 ns at start-up, which a dac_bridge reads as 0.

**With rst_n high from time zero every output stayed unknown.** The controller never saw a reset edge. Benches hold rst_n low across at least one rising clock edge.

**An hd clock buffer on clk more than doubled the transient time** (40.7 s against 18.2 s of CPU). It was replaced by its Liberty pin load of 2.1 fF.

**The routed controller kept one li1 marker.** After the controller gained its modes, the first clean-clone CI run gave route_violations = 1 at a placement density of 0.55: the detailed router reported none, but the check of the final database found one NS Metal marker on li1 beside a cell pin. With the same RTL, a density of 0.50 or a utilisation of 30 % routed clean, and the flow now places at 0.50 (19.0 ns of setup and 0.10 ns of hold slack).

**The controller testbench failed its own reset case.** Its first full run counted one failure, rst opening after smp at a reset in the signal conversion. rst_n moves every switch at once, and the ordering checks were judging that clock. They now skip clocks in reset, where the conversion is discarded anyway, and the reset pattern itself is checked on its own.

**$isunknown in Icarus 13 reads 1 for an all-zero concatenation.** The testbench looks for x and z with a reduction XOR instead.

**A declaration `rst_n = 0` gives no falling edge**, so the testbench never reset the controller. The testbench drives rst_n from x to 0 at 1 ns.

**A deck with a .control block ran its transient twice.** In batch mode ngspice runs the control block first and then the deck's analysis, so a .tran line and a control `run` simulate twice, and d_cosim refuses the second run with "This VVP simulation has already run". convert and overrange run `tran` inside the control block and end it with `quit`.

**A missing or stale vvp only prints a port-count warning**, and every output then stays at 0. The convert bench reads the code only where valid is high, so such a run gives no figure.

## Error model

**The first model was 4 LSB above the column at every input.** It had one offset for F and one for every amplify phase, both fitted to a transient of S, F, A(1) and H(1) at VRM (model_dnl's step deck at tt, extracted array, schematic blocks). That fit gave +5.3 mV an amplify phase, and at 1.8052 V the model gave code 517 where the column gave 513. Residues read from a transistor conversion at 1.8 V showed why. The error of A(1) over the model was +1.0 mV, but that of every later cycle was +0.27 mV. A(1) follows F, where s1s has been closed since S, so the charge that s1s injects onto SUM as it opens at the end of A(1) (+0.8 mV on OUT) stands alone. Every later A(k) begins with s1v opening and s1s closing, which take that charge back. The model now has a separate offset for A(1), and the step deck runs A(2) and H(2) at VRM to fit the offset of the later cycles. The comparator's kick at the end of F is also read before the strobe, because it leaves SUM's charge as it was. agree then met its 1 LSB at every input and corner.

**A factor of 1.26 in the array's capacitances.** cap_ratio measures each capacitor's small-signal value at 1.4 V across it, which is C0 (1 + 1.4 a1 + 1.96 a2), not the C0 of the C-V polynomial. The ratios are the same either way, but c_sum's weight against the array and the kT/C terms are not, so model_dnl divides the measured values by that factor.

**The comparator search on one OUT read up to 2.6 mV high when OUT was still moving.** The trips deck searches both trip points in one transient, with a charge pump on SUM that moves OUT between strobes. With 70 ns from one strobe to the next, OUT was still settling from the pump and from the last kick when the next strobe came, and trip_hi read 1.9070 V at tt where the same search with OUT settled reads 1.9044 V. Each cycle is now 150 ns, which leaves OUT moving by about 4 uV/ns at the strobe. Even so, at ss with one mismatch seed the first strobe, which follows the operating point and not another strobe, gave 0 at 0.1 mV above a level that later gave 1, and the reader refused the search. It now takes decisions that overlap by up to 0.5 mV as the bracket of the trip point.

**The first strobe of the trips deck decided 1 mV away from the others.** With the 192/2 pair and the larger array, agree at ff (no mismatch) stopped because comp_lo gave 1 at 0.19 mV above its tap on the first strobe and 0 at 1.16 mV on a later one, an overlap of 0.97 mV. The first strobe follows the operating point, where the latch's inner nodes stand as no strobe leaves them, while in the column every strobe follows another. The deck now strobes once at the tap before the search, and that decision moves nothing.

**amp_dc's servo settled on a false solution.** With the 18/12 sinks on the core's own diode, the copy of amp_dc that model_dnl runs found no operating point at OUT = 1.6 V at ss with seed 7 and read -120 dB. With the final amplifier, the 192/2 pair and gmin = 1e-15, the same servo found a solution with OUT at the rail at 1.4 V at tt, missed its level by 1.87 V and read -21.7 dB, so model_dnl refused the gain curve (schematic blocks, extracted array, no mismatch). The bounded servo from OUT to SUM stays fragile wherever the circuit changes. amp_dc now holds OUT at each level with a source and moves SUM by a secant search on that source's current, as amp_offset does, and takes the gain as the transconductance into the held OUT over the output conductance, both the real part of the holding current at 1 Hz. Where the servo worked the gains are the same to 0.001 dB (86.983 dB at 1.5 V, tt). The deck checks both against DC differences, the search's slope and a 10 mV step of OUT, which agree within 0.3 %.

**The trips deck found no operating point for 6 of 30 mismatch samples.** In the first clean-clone run with the 2 pF C2, model_dnl stopped at tt seeds 3 and 8 and at ss seeds 5, 7, 8 and 10, because every strobe of trip_hi gave the same decision. The servo that sets SUM in the operating point had a strength of 1 nS, and with it every stepping method failed; the transient operating point that ngspice then falls back on left SUM near 1 V and OUT at ground, so no strobe could trip. At 1 uS the operating point converges, and the servo carries only what leaks off SUM at the solution. The charge pump's 25 fC, sized for the 1 pF C2, also moved OUT by only 12.5 mV on 2 pF, which reaches about 28 mV from the tap in all; a step is now 50 fC, about 25 mV first and 55 mV in all. The deck then gave both trip points at all 31 runs of that CI run's headers (tt, ss and ff, no mismatch and seeds 1 to 10, schematic blocks, extracted array), 58 to 70 s of CPU each.

## Benches

**Measure results cannot bound another measure's window.** The first convert deck averaged the supply currents from a measured reset time to a measured valid time, and ngspice refused the deck. The window is now fixed by the controller's schedule, from clock 0 (225 ns) to clock 385.

**A measure named like a node was taken for a reused failed measure.** The convert deck named its code measures code0 to code9, the same as the nodes, so one failed measure voided the run. They are now bit0 to bit9.

**bias_start read 0 us at every corner.** The supply ramped over 10 us and the figure was clipped at zero, so the start-up circuit was never shown at work. The bench now ramps the supply in 1 us and adds a case that starts with the supply up and the core in its zero-current state (vbp and vbpc at AVDD, vbn and vbnc at VSS, set by .ic). The figure is the worse of the two cases and is not clipped. A core that never starts reads the window's length. With the start-up's sense device wired to vbp (tests/faults/bias_startup_sense_on_vbp.patch) the core stays off in both cases at tt, ss and ff.

**settle read -0.41 LSB at ff, mostly from drift.** OUT keeps rising through the whole 10 us hold, by the same amount after a rising and a falling step, so the value at 10 us was not a final value. At the project's reltol of 1e-4 the simulator also let OUT wander by a few tenths of a mV over the hold, as much as the drift itself, so the deck now runs at reltol=1e-5, which gives the same waveform as 1e-6. The drift was 0.10 LSB every 5 us at tt and ss and 0.33 LSB at ff. The bench now also reads OUT 5 us before the end, carries that drift back in a straight line to the end of the 1 us phase and judges the error against the corrected value, which reads under 0.02 LSB at tt, ss and ff. The drift and the uncorrected error are printed as figures of their own.

Most of that drift was ngspice's default gmin, not the circuit. gmin puts 1e-12 S across every junction, and the SUM island (SUM and sd1, joined by s1s in the amplify phase) has about twenty of them at 0.4 V, which draw about 8 pA whatever the temperature. That is why the drift was as large at 0 C as at 27 C. An operating point of the amplify phase with every device's currents printed (schematic blocks, extracted array, no mismatch) gives 8.2 pA into the island at tt with the default gmin and 0.24 pA with gmin = 1e-15. At ff it gives 26.5 pA and 18.5 pA, and the 18.5 pA is the reverse leakage of the capacitor units' source and drain junctions to the substrate, half on SUM and half on sd1. The switches on the island (xrst_sum, xs1s and xs1v) carry under 1e-20 A in their channels there, because each has VSUM on its source and 0 V on its gate, and no device shows gate or GIDL current. Every bench that holds the array now sets gmin = 1e-15. With it, settle reads at tt a drift of -0.002 LSB and an uncorrected error of +0.007 LSB (0.004 LSB corrected), and at ff a drift of 0.23 LSB and an uncorrected error of -0.41 LSB (0.008 LSB corrected), where the default gmin gave 0.33 and -0.60 LSB (schematic blocks, extracted array, no mismatch, run by hand with signoff's header).

**agree's list of inputs reached ngspice as a parameter.** signoff writes every condition of a row into the header as `.param`, so the six inputs of agree's rows became `.param inputs=1.4123 1.5377 ...`, which ngspice refuses, and every block deck failed. tools/blockdecks.py now drops a header parameter whose value is a list, and agree reads the list from SIGNOFF_INPUTS.

**Every point of ovr_offset's DC sweeps fell back to gmin stepping.** The amplifier that loads the bias generator sits open loop with both inputs on VSUM, and with it in the deck no point of the sweep converged from the point before (302 gmin steppings in 302 points, 16 s of CPU at tt). Without it the sweep needed 29, but the mismatch draws of every later device then changed, and so did each seed's threshold. The amplifier stays, and the sweeps are shorter instead: 2 mV steps over the whole window, then 0.1 mV and 0.01 mV steps over two steps of the sweep before, which give the same thresholds to the last printed digit (10.7235 mV at tt, and three seeds at ff) in two thirds of the time.

**amp_offset spent most of its CPU in its servo.** The bounded servo from OUT to SUM needed about 1500 Newton iterations for each of the deck's two operating points under signoff's hsa mode, where the same circuit with OUT and SUM held by sources needs about 200. Under that mode plain Newton never converges in this deck, even from a nearby solution, so every point ends in gmin stepping. The deck now holds OUT at VRM with a source and moves SUM by a secant search on that source's current, with noopiter, four operating points a run. At tt one run fell from 6.3 to 2.1 s of CPU and the 30 offsets stayed the same to 0.01 uV.

**The first secant search read no current.** ngspice puts a vector made after an analysis into that analysis's plot, and the next operating point's plot cannot see it, so the slope came out invalid in every run. Every vector of the search is now made before the first analysis, where each later plot reads and updates the same one.
