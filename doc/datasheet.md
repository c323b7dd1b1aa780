# Boucla column ADC datasheet

Boucla is one column of a 10-bit cyclic ADC for the readout chip of a capsule-endoscope image sensor, on SKY130. It converts a single-ended pixel level between VRL = 1.4 V and VRH = 2.2 V in 385 clocks, 19.25 us at 20 MHz. The analog core runs from AVDD on g5v0d10v5 devices, and the controller and the switch drive run from DVDD.

The column holds one residue amplifier and one array of three nfet_01v8 gate capacitors (C1a and C1b of four units of about 250 fF each, C2 of eight, so about 1 pF, 1 pF and 2 pF), with the gates on the signal side and the source and drain on the summing node SUM at 0.4 V. The input is sampled on all three, moved onto OUT by charge transfer, and then a 1.5-bit stage is used eight times. In each amplify phase the amplifier gives Vo = 2 Vo - VR(D), where the reference is VRH for D = 2, VRL for D = 0, and for D = 1 the mid-point, made by charge with C1a on VRH and C1b on VRL. Because the sampling capacitor is split in two halves (C1a = C1b = C2/2), the C-V curve of the gate capacitors acts the same way on every code transition and shows up as a smooth INL, not as DNL (Wei, Yasutomi and Kawahito, "Extremely small differential non-linearity in a DMOS capacitor based cyclic ADC for CMOS image sensors", sections 3 and 4).

Two dynamic comparators at VRCH = 1.9 V and VRCL = 1.7 V, taken from a resistor ladder between VRH and VRL, give one digit D = 0, 1 or 2 at the end of the transfer phase and of each of the eight hold phases. The ninth digit, from the last hold phase, has no redundancy, and the two trip points set the edges of the odd codes directly. The controller adds the nine digits as code = 2 code + D, which gives codes 0 to 1022 with 511 at 1.8 V and an LSB of 0.8 V / 1024 = 0.78125 mV. Code 1023 never occurs. A static detector compares OUT with VRH and lets the controller stop a residue that runs above full scale.

| Block | Function |
|---|---|
| boucla_capdac | C1a, C1b and C2, their transmission gates on AVDD with level shifters, and the nfet_01v8 switches on SUM |
| boucla_amp | single-ended PMOS-input folded-cascode residue amplifier, input at VSUM |
| boucla_bias | self-biased beta multiplier with start-up, and the cascode bias of the amplifier |
| boucla_ladder | eight res_high_po segments from VRH to VRL with decoupled taps VRCH and VRCL |
| boucla_comp | double-tail comparator with an NMOS pair and a latch on DVDD, used twice |
| boucla_ovr | static over-range detector, trips about 10 mV above the VRH pin |
| boucla_ctrl | SystemVerilog controller: phase sequencer, over-range hold and shift-add |

## Key figures

The figures are from the CI run named under Results, at the worst of the tt, ss and ff corners unless a corner is given.

| Quantity | Value | From |
|---|---|---|
| Resolution | 10 bits, codes 0 to 1022, LSB 0.78125 mV | design |
| Conversion time | 385 clocks, 19.25 us at 20 MHz | controller |
| Largest \|DNL\|, untrimmed, 10 seeds at each corner, with the gate capacitors' oxide mismatch drawn | 0.168 LSB (ff) | model |
| The same without the oxide term | 0.116 LSB (ff) | model |
| Largest \|INL\|, endpoint fit | 6.2 LSB, a smooth bow from the C-V curve | model |
| Non-split DAC's DNL over the split DAC's, same capacitors | 16.7 or more | model |
| Input-referred noise at 70 C | 0.115 mV rms, an estimate from .noise and kT/C | schematic |
| Input-referred offset of the column, 30 seeds | -4.9 to +4.3 mV | model |
| Residue amplifier offset, 90 seeds | -4.3 to +2.4 mV | extracted array |
| Average power at tt and 3.3 V | 0.160 mW | extracted array |
| Residue amplifier gain and phase margin | 82.5 dB (ss) and 71.1 deg (ff) | extracted array |
| Drawn area of the capacitor array, switches and level shifters | 4019 um2, 17.9 um by 224.5 um | layout |

The amplifier, bias, ladder, comparators and detector are not drawn yet, so the column's whole area is not known.

## Pins

### boucla_adc

boucla_adc is the analog column and only wires the blocks together. Every control input is a DVDD logic level, high to close its switch. The gate-side switches are reached through level shifters to AVDD, while s1s, s1v and rst drive nfet_01v8 switches directly.

| Pin | Direction | Domain and level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.62 to 1.98 V | logic supply of the switch drive, the comparator latches and the detector output |
| vss | ground | 0 V | the one ground |
| vin | input | analog, 1.4 to 2.2 V | pixel level, sampled on C1a, C1b and C2 (about 4 pF in all) in phase S |
| vrh | input | analog, 2.2 V | top reference, OUT preset level, top of the ladder and the detector's reference |
| vrl | input | analog, 1.4 V | bottom reference and bottom of the ladder |
| vsum | input | analog, 0.4 V | summing level at the amplifier's non-inverting input, SUM reset level and C1's source/drain level in H |
| en | input | DVDD logic | analog enable, high to run. Low stops the bias generator, the amplifier, the detector and the ladder |
| smp | input | DVDD logic | VIN to the gates of C1a, C1b and C2 |
| fb | input | DVDD logic | C2's gate to OUT |
| s1o | input | DVDD logic | C1a and C1b gates to OUT |
| s1s | input | DVDD logic | C1's source/drain to SUM |
| s1v | input | DVDD logic | C1's source/drain to VSUM |
| rst | input | DVDD logic | SUM to VSUM |
| pre | input | DVDD logic | OUT to VRH |
| ahi, alo | input | DVDD logic | C1a's gate to VRH or to VRL |
| bhi, blo | input | DVDD logic | C1b's gate to VRH or to VRL |
| strobe | input | DVDD logic | both comparators evaluate while it is high and hold their decision while it is low |
| comp_hi | output | DVDD logic | OUT was above VRCH at the last strobe |
| comp_lo | output | DVDD logic | OUT was above VRCL at the last strobe |
| comp_ov | output | DVDD logic, static | OUT is above VRH by more than the detector's threshold |

The comparator outputs come from set-reset latches, which are cleared while the column is powered down, so comp_hi and comp_lo read low until the first strobe after a wake-up.

While DVDD is absent the column reads every control as low, whatever the pins do: every switch is open and the analog blocks are disabled (see Power-up).

### boucla_ctrl

Every output is a register on the rising clock edge, and the column sees one set of switch states per clock.

| Pin | Direction | Domain and level | Function |
|---|---|---|---|
| clk | input | DVDD logic | 20 MHz clock, rising edge |
| rst_n | input | DVDD logic | asynchronous reset, active low. The array is parked, en is low, code goes to 0 and valid low |
| start | input | DVDD logic | a conversion, or a CDS pair, begins on the first rising edge with start high once the column is awake, and they follow back to back while it stays high |
| cds | input | DVDD logic | taken on the edge that begins a conversion: high makes it a CDS pair |
| pd | input | DVDD logic | power-down request, high to sleep. Taken only between conversions |
| comp_hi, comp_lo | input | DVDD logic | comparator decisions, read on the edge that ends each strobe |
| comp_ov | input | DVDD logic | over-range detector, read once in every round |
| smp, fb, s1o, s1s, s1v, rst, pre | output | DVDD logic | switch controls of the column, high to close |
| ahi, alo, bhi, blo | output | DVDD logic | DAC controls from the last digit, high to close |
| strobe | output | DVDD logic | comparator strobe, one clock long |
| en | output | DVDD logic | analog enable to the column, high to run |
| sig | output | DVDD logic | high while the column line must carry the pixel's signal level in a CDS pair |
| code[10:0] | output | DVDD logic | result of the last finished conversion: 0 to 1022 in single mode, the reset code less the signal code in two's complement (-1022 to +1022) after a CDS pair |
| valid | output | DVDD logic | high while code holds a finished result. code changes only while valid is low |

A conversion that has begun always runs to its end, and so does the second conversion of a CDS pair. start, cds and pd are looked at only while the controller is idle and in the closing clock of a conversion, and pd wins over start.

## Timing

A conversion is 385 clocks: round 0 (32 clocks) holds S and F, rounds 1 to 8 (44 clocks each) hold A(k) and H(k), and one closing clock follows. In the tables, clock 0 is the clock entered by the first edge with start high, and times are counted from that edge at 20 MHz. Where two switches share a node, one clock of 50 ns separates the opening of one from the closing of the other.

Round 0, sample and transfer:

| Clock | Time (us) | Phase | Closed | What happens |
|---|---|---|---|---|
| 0 | 0 to 0.05 | gap | rst, pre, s1s | SUM is reset and OUT preset one clock before smp closes |
| 1 to 19 | 0.05 to 1.00 | S | smp, rst, pre, s1s | VIN on every gate, SUM at VSUM, OUT at VRH |
| 20 | 1.00 to 1.05 | S | smp, pre, s1s | rst opens first, which fixes the sampled charge on SUM |
| 21 | 1.05 to 1.10 | gap | pre, s1s | smp open, gates floating |
| 22 to 30 | 1.10 to 1.55 | F | fb, s1o, s1s | every gate to OUT, pre open. OUT settles to VIN |
| 31 | 1.55 to 1.60 | F | fb, s1o, s1s, strobe | comp_ov is read at 1.55 us, the comparators are strobed, and D(1) is taken at 1.60 us |

Round k = 1 to 8, from clock 32 + 44 (k - 1), which is 1.6 + 2.2 (k - 1) us:

| Clock in round | Time in round (us) | Phase | Closed | What happens |
|---|---|---|---|---|
| 0 | 0 to 0.05 | gap | fb, s1s | s1o opens while s1s is closed, so C1's source/drain is on SUM before its gates move |
| 1 to 19 | 0.05 to 1.00 | A(k) | fb, s1s, DAC | C1a and C1b gates to VRH or VRL by D(k). OUT settles to 2 Vo - VR |
| 20 | 1.00 to 1.05 | A(k) | fb, DAC | s1s opens first, so C2 holds the residue |
| 21 | 1.05 to 1.10 | gap | fb | DAC open |
| 22 to 41 | 1.10 to 2.10 | H(k) | fb, s1o, s1v | C1 samples OUT against VSUM. comp_ov is read at 1.55 us |
| 42 | 2.10 to 2.15 | H(k) | fb, s1o | s1v opens first, so C1 is isolated before the strobe |
| 43 | 2.15 to 2.20 | H(k) | fb, s1o, strobe | the comparators are strobed, and D(k + 1) is taken at 2.20 us |

The DAC switches follow the digit as below, and all four are open outside clocks 1 to 20 of a round.

| D | ahi | alo | bhi | blo | Reference |
|---|---|---|---|---|---|
| 2 | closed | open | closed | open | VRH |
| 1 | closed | open | open | closed | (VRH + VRL) / 2 by charge |
| 0 | open | closed | open | closed | VRL |

The digit is comp_hi + comp_lo. comp_hi high with comp_lo low is therefore taken as 1, which keeps the residue nearest mid-range. The amplify window runs from the DAC closing to s1s opening, 19 clocks or 0.95 us. The hold phase strobes the comparators only after s1v has opened, to avoid sampling their kickback on OUT onto C1. The over-range detector is static and is read at clock 31 of every round, in round 0 late in F and in later rounds in the middle of H, long after OUT has settled.

The closing clock is clock 384 (19.20 to 19.25 us), with every switch open. D(9) from H(8) is taken at 19.20 us, and code changes at that edge. valid falls one clock earlier, at 19.15 us, and rises one clock later, at 19.25 us, the same edge that starts the next conversion when start stays high. code can therefore be read at any time while valid is high, which is 383 of every 385 clocks in continuous conversion. At 20 MHz one column gives 51.9 kS/s.

### CDS pair

With cds high on the edge that begins it, the controller runs two conversions back to back, 770 clocks in all: the first of the pixel's reset level, the second of its signal level. The second conversion's clock 0 follows the first one's closing clock with no gap, and its schedule is the one above. sig tells the imager when the column line must carry the signal level. It is high for 23 clocks, from the first conversion's closing clock until the end of clock 21 of the second, one clock after smp has opened. The line therefore has two clocks to move before smp closes and one clock of hold after it opens. Clocks below are counted from the pair's first edge.

| Clock | Time (us) | sig | What happens |
|---|---|---|---|
| 0 to 383 | 0 to 19.20 | low | reset conversion, code and valid keep the previous result |
| 384 | 19.20 to 19.25 | high | the reset conversion's closing clock, its code is kept inside the controller |
| 385 | 19.25 to 19.30 | high | clock 0 of the signal conversion, rst, pre and s1s closed |
| 386 to 405 | 19.30 to 20.30 | high | VIN on every gate, smp closed |
| 406 | 20.30 to 20.35 | high | smp open |
| 407 to 767 | 20.35 to 38.40 | low | F and the eight amplify and hold rounds of the signal conversion |
| 768 | 38.40 to 38.45 | low | valid falls |
| 769 | 38.45 to 38.50 | low | the signal conversion's closing clock, code becomes reset code less signal code at its first edge |
| 770 | from 38.50 | low | valid rises, and the next pair or conversion begins if start is high |

A pair gives 26.0 k results a second at 20 MHz. code holds an 11-bit two's-complement number, so a dark pixel whose two levels give the same code reads 0, and the noise about it stays symmetric. A change of cds between two edges that begin a pair or conversion changes nothing.

### Power-down and wake-up

pd asks for power-down. The controller takes it only on an idle edge or on the edge that ends a conversion's closing clock, after which that conversion's result becomes valid as usual. At the end of a pair's first conversion pd abandons the pair: the signal conversion does not start, valid falls and stays low until a new result, and code keeps its last value. From the edge P that takes pd:

| Clock | Switches | en | What happens |
|---|---|---|---|
| P | every one open | high | one clock of break before the array is parked, because an over-range hold may leave pre closed in the closing clock |
| P + 1 | parked | high | rst and s1v put SUM and sd1 at VSUM, alo and blo the C1 gate lines at VRL, and s1o and fb join OUT and C2's gate line to them, so 1.0 V stands across every capacitor |
| P + 2 on | parked | low | the bias generator, amplifier, detector and ladder are off while pd stays high |

When pd falls, and when rst_n rises with pd low, the column wakes. From the first edge W with pd low:

| Clock | Switches | en | What happens |
|---|---|---|---|
| W to W + 39 | parked | high | the bias generator starts, the amplifier and the ladder's taps settle |
| W + 40 | every one open | high | break before the first conversion |
| W + 41 | | high | clock 0 of the first conversion or pair, if start is high |

The wait of 40 clocks, 2 us at 20 MHz, covers the bias generator's wake-up of at most 0.61 us at the corners and crossings (bias_start, woken case) and the ladder taps' return to within 0.1 mV in under 0.8 us, with more than twice that to spare. A pd that rises during a wake-up lowers en again at once. rst_n low parks the array with en low at once, whatever the controller was doing, so after reset the column always wakes before it converts.

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit | Note |
|---|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V | |
| DVDD | 1.62 | 1.8 | 1.98 | V | |
| Temperature | 0 | 27 | 70 | C | |
| VRH | | 2.2 | | V | through 100 ohm |
| VRL | | 1.4 | | V | through 100 ohm |
| VSUM | | 0.4 | | V | through 100 ohm |
| VIN | 1.4 | | 2.2 | V | through 2 kohm |
| Clock | | 20 | | MHz | through 50 ohm, 1 ns edges |

The testbenches feed every source through the impedance given, and no tolerance on VRH, VRL or VSUM was simulated. The results hold at three corners:

| Corner | Process | AVDD (V) | DVDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.8 | 27 | typical |
| ss | ss | 3.0 | 1.62 | 0 | high |
| ff | ff | 3.6 | 1.98 | 70 | low |

The crossings that the ranges also allow (slow transistors at high supply, fast ones at low supply, passives against transistors, and the skewed sf and fs corners) were run on each block's shortest bench outside CI. They are reported in the Crossings note, section Results, and not here.

## Absolute input limit

In phase S every capacitor has VIN on its gate and VSUM on its source and drain, and carries VIN - VSUM. The thin oxide of nfet_01v8 is rated for 1.8 V, which is reached exactly at VIN = VRH = 2.2 V with VSUM = 0.4 V. Any input above VRH is therefore sampled beyond the rating, and nothing in the column can prevent it, because the stress is set up by the sampling switch before any decision is made. The input must be held at or below VRH for the array to stay within its rating.

The over-range path has its own allowance. A residue that passes the detector is doubled once more before the detector looks again, so OUT can reach VRH + 2t + Vos, where t is the detector's threshold (held between 0 and 20 mV) and Vos the amplifier's offset. With t = 20 mV and Vos = 10 mV that puts 1.85 V across C2. The project accepts 1.85 V across an array capacitor for this excursion and holds every capacitor voltage at the end of each phase from F on to it (the capacitor-voltage rows in the results, for normal and for over- and under-range inputs). 1.85 V is the project's own limit, not a rating of the kit. On the same allowance the input's absolute limit is VSUM + 1.85 V = 2.25 V, and the over-range test input of 2.205 V stays below it. The transient peaks on the switching edges are reported beside those rows and are not held to a limit.

| Basis | Largest VIN | Across each capacitor in S |
|---|---|---|
| oxide rating of nfet_01v8 | 2.2 V | 1.8 V |
| the project's 1.85 V allowance | 2.25 V | 1.85 V |

Both assume VSUM = 0.4 V. A lower VSUM raises the voltage across the capacitors by the same amount.

Below VRL no capacitor is stressed. The capacitors fall towards depletion and the code is 0. Inputs down to 1.3 V were simulated.

## Over-range

With VIN above VRH every digit is 2, and without a limit each amplify phase would double the excess over VRH. The detector (boucla_ovr) compares OUT with the VRH pin and trips when OUT stands its threshold above VRH. The controller reads it at clock 31 of every round. Once it has tripped:

- the digit of that round and every later digit is 2, whatever the comparators say, so the code is 1022;
- from the next round on, rst, pre, fb, s1o and s1s are held closed and the DAC switches and s1v open. OUT is held at VRH and SUM at VSUM, and each capacitor carries VRH - VSUM = 1.8 V;
- in the closing clock rst, pre and s1s stay closed and fb and s1o open, so that the next conversion starts from its usual state.

An input below VRL gives code 0 with no special handling. The conversion after an over- or under-range one is not affected. The overrange bench converts 1.8052 V once after a 2.205 V input and once after a 1.3 V input, and holds the two codes within 1 LSB of each other. A detector threshold below zero would force 2 on residues that should give a smaller digit and leave missing codes. The threshold is therefore held between 0 and 20 mV at every corner and mismatch seed.

The amplifier's input offset reaches the input about twice, once in F and once through the amplify phases, and the column's input-referred offset spans -4.9 to +4.3 mV over model_dnl's 30 seeds. The nominal overrange bench converts 2.205 V, 5 mV above VRH, without mismatch. With mismatch, three seeds at ff each convert 2.24 V, above VRH by more than the worst of those offsets and below the 2.25 V input limit: each gives 1022, with at most 1.8406 V across any array capacitor at the end of each phase from F on (rows overrange_mc_high and overrange_mc_cap_voltage).

## Results

Every figure and plot below comes from one CI run: .ci/run on a clean clone of commit 97a29da with an empty HOME, 39 min on 8 cores and 122.7 times the CPU of one extracted conversion at tt. signoff/boucla.toml and signoff/boucla_capdac.toml both ended in SIGNOFF PASS, with every row met. Each planted fault (three in circuits, one in the layout and one in the logic) was caught. signoff/pending holds two items about the sign-off command itself: the gate capacitors' oxide mismatch, which its models leave out and which the error model draws from the kit's coefficient, and the header line that the list of agree's inputs becomes.

The tables are made by `tools/results_table.py --datasheet` from the run's spec/values.csv. The From column says where each figure comes from:

| From | Meaning |
|---|---|
| model | the Python error model, fed by block benches at the same corner and seed (model_dnl and agree) |
| extracted | a bench that holds the drawn capacitor array, simulated from its extracted layout (capacitance only), with every other block on its schematic |
| schematic | a bench with no drawn block in it |
| configured | a bench of a kit device or of the logic alone |
| layout | the array's own configuration, on its extracted layout |
| not run | no figure in this run |

Where a row holds several inputs or samples, the range is given, and the margin is taken at the worst of them against the nearer limit. A negative margin is an unmet row. A dash marks a corner at which the row is not run. Rows marked reported only, and the stretch rows, gate nothing.

The column, signoff/boucla.toml with its locked limits (`make datasheet-tables`):

| Row | Limit | Unit | tt | ss | ff | Margin | From |
|---|---|---|---|---|---|---|---|
| Residue amplifier DC gain, lowest over 1.4 to 2.2 V out | at least 72 | dB | 85.891 | 82.496 | 83.856 | 10.5 | extracted |
| Residue amplifier phase margin on its switched-capacitor load, lowest over its feedback phases | at least 60 | deg | 73.699 | 74.784 | 71.123 | 11.12 | extracted |
| Residue error at the end of the 1 us amplify phase, extracted array with schematic amplifier | at least -0.5, at most 0.5 | LSB | 0.0020876 | -0.00089417 | 0.0035953 | 0.4964 | extracted |
| Offset sigma of the comparator at VRM + 100 mV, ladder included | at most 20 | mV | 5.6881 | 5.6418 | 5.8415 | 14.16 | schematic |
| Offset sigma of the comparator at VRM - 100 mV, ladder included | at most 20 | mV | 5.0078 | 4.9616 | 5.1545 | 14.85 | schematic |
| Largest \|DNL\| over every code, untrimmed, model fed by transistor benches, worst corner and seed | at most 0.5 | LSB | 0.066497 to 0.16543 | 0.060131 to 0.15213 | 0.062407 to 0.16802 | 0.332 | model |
| Largest \|DNL\|, stretch target | at most 0.25 | LSB | 0.066497 to 0.16543 | 0.060131 to 0.15213 | 0.062407 to 0.16802 | 0.08198 | model |
| Modelled DNL of the non-split DAC over that of the split DAC, same capacitors | at least 4 |  | 17.291 to 43.321 | 18.46 to 47.706 | 16.72 to 49.633 | 12.72 | model |
| Largest \|INL\|, endpoint fit, reported only | reported | LSB | 5.7535 to 6.002 | 5.7261 to 5.951 | 5.9593 to 6.2115 | – | model |
| Input-referred thermal noise at 70 C, estimated from .noise and kT/C | at most 0.23 | mV | 0.11399 | 0.11263 | 0.11516 | 0.1148 | schematic |
| Average power from the analog supply and the VRH, VRL and VSUM sources during one conversion | at most 0.35 | mW | 0.15926 to 0.16023 | – | – | 0.1898 | extracted |
| Converted code less the ideal code, DC inputs across full scale, transistors with the controller | at least -12, at most 12 | LSB | -5 to 1 | – | – | 7 | extracted |
| Converted code less the ideal code on six DC inputs, every corner; the error of largest magnitude, from agree's transistor conversions | at least -12, at most 12 | LSB | -5 | -5 | -5 | 7 | extracted |
| Model code less transistor code on six DC inputs, model fed by block benches at the same corner; the difference of largest magnitude, one run converting the six in turn | at least -1, at most 1 | LSB | 1 | 0 | 0 | 0 | model |
| Bias generator start-up: time from the supply reaching 90 % until every bias current is within 5 % of its final value | at most 20 | us | 0.54648 | 0.59701 | 0.49542 | 19.4 | schematic |
| Drawn core area (capacitor array, switches, level shifters), reported only | reported | um2 | 4019.3 | 4019.3 | 4019.3 | – | configured |
| Self-checking controller bench around the behavioural converter: failed checks | at most 0 |  | 0 | – | – | 0 | configured |
| Controller outputs that are unknown after reset, Icarus | at most 0 |  | 0 | – | – | 0 | configured |
| Worst setup slack of the routed controller, slow and fast corners, 5 % derate | at least 0 | ns | 21.79 | – | – | 21.79 | configured |
| Worst hold slack of the routed controller, slow and fast corners, 5 % derate | at least 0 | ns | 0.1067 | – | – | 0.1067 | configured |
| Routing and DRC violations of the routed controller | at most 0 |  | 0 | – | – | 0 | configured |
| C0 of the unit gate capacitor, C(V) = C0 (1 + a1 V + a2 V^2) fitted over 1.0 to 1.8 V across it | reported | fF | 200.96 | 201.2 | 199.05 | – | configured |
| First-order voltage coefficient a1 of the unit gate capacitor | reported | 1/V | 0.28807 | 0.28938 | 0.29709 | – | configured |
| Second-order voltage coefficient a2 of the unit gate capacitor | reported | 1/V2 | -0.077848 | -0.078574 | -0.080013 | – | configured |
| Current into the over-range detector's input at OUT = 2.2 V | at most 0.2 | nA | 0 | 0 | 0 | 0.2 | extracted |
| Residue amplifier input-referred offset in the amplify configuration, OUT at VRM, every mismatch sample | reported | mV | -4.1003 to 2.2699 | -4.2805 to 2.4119 | -3.9062 to 2.0777 | – | extracted |
| Residue error at the end of the 1 us amplify phase against OUT 10 us later, without the drift correction, reported only | reported | LSB | 0.0036138 | -0.0018244 | -0.21677 | – | extracted |
| Offset sigma of the comparator at VRM + 100 mV, sized for the ninth digit | at most 8 | mV | 5.6881 | 5.6418 | 5.8415 | 2.159 | schematic |
| Offset sigma of the comparator at VRM - 100 mV, sized for the ninth digit | at most 8 | mV | 5.0078 | 4.9616 | 5.1545 | 2.846 | schematic |
| Over-range detector trip point above the VRH pin, every sample | at least 0, at most 20 | mV | 6.7334 to 15.183 | 5.7634 to 14.233 | 8.4464 to 16.886 | 3.114 | schematic |
| Converted code less the ideal code at 1.8052 V, fixed mismatch seeds | at least -12, at most 12 | LSB | – | – | -9 to -3 | 3 | extracted |
| Code of a 2.24 V input with fixed mismatch seeds, above VRH by more than the column's worst offset and under the 2.25 V input limit | at least 1022, at most 1022 |  | – | – | 1022 | 0 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, 2.24 V input, fixed mismatch seeds | at most 1.85 | V | – | – | 1.8397 to 1.8406 | 0.00939 | extracted |
| Code of a 2.205 V input, above VRH by more than any offset of the column | at least 1022, at most 1022 |  | 1022 | 1022 | 1022 | 0 | extracted |
| Code of a 1.3 V input, below VRL | at least 0, at most 0 |  | 0 | 0 | 0 | 0 | extracted |
| Code at 1.8052 V after a 1.3 V input less the code at 1.8052 V after a 2.205 V input | at least -1, at most 1 | LSB | 0 | 0 | 0 | 1 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, over- and under-range inputs | at most 1.85 | V | 1.8245 | 1.8229 | 1.8262 | 0.02384 | extracted |
| Transient peak across an array capacitor from F on, over- and under-range inputs, reported only | reported | V | 1.828 | 1.8258 | 1.8286 | – | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, normal inputs | at most 1.85 | V | 1.7996 | 1.7997 | 1.7995 | 0.05034 | extracted |
| Transient peak across an array capacitor from F on, normal inputs, reported only | reported | V | 1.8372 | 1.8416 | 1.8303 | – | extracted |
| Input-referred offset of the column, model fed by transistor benches, reported only | reported | mV | -4.3685 to 3.9531 | -4.9484 to 4.2974 | -3.6806 to 3.5636 | – | model |
| Largest \|DNL\| over every code, model fed by transistor benches, typical corner without mismatch and so without the oxide term | at most 0.5 | LSB | 0.038269 | – | – | 0.4617 | model |
| C1a/C1b - 1 from the gate capacitors' oxide-thickness mismatch, drawn per unit from the kit's coefficient and the seed, not simulated, reported only | reported | % | -0.079151 to 0.078921 | -0.079151 to 0.078921 | -0.079151 to 0.078921 | – | model |
| C1/C2 - 1 from the gate capacitors' oxide-thickness mismatch, drawn per unit from the kit's coefficient and the seed, not simulated, reported only | reported | % | -0.059552 to 0.054292 | -0.059552 to 0.054292 | -0.059552 to 0.054292 | – | model |
| Largest \|DNL\| of the dnl row's runs without the drawn oxide term, capacitors as the extracted array simulates, reported only | reported | LSB | 0.036758 to 0.11384 | 0.041216 to 0.1123 | 0.035586 to 0.11569 | – | model |

The DNL rows include the gate capacitors' oxide-thickness mismatch, which the kit's continuous models leave out. model_dnl draws it per unit from the kit's reference coefficient, 3.443e-3 / sqrt(W L), seeded by the sample; it is not simulated. The oxide rows give the C1a/C1b and C1/C2 errors that those draws make, and dnl_no_oxide the DNL of the same runs without them.

The drawn array on its own, signoff/boucla_capdac.toml, with DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction clean. Because the kit's models leave out the oxide mismatch, these ratios show only what the drawing adds, with threshold mismatch seen through the C-V slope. A real array's ratio error comes mostly from the capacitors' own random mismatch, up to 0.079 % on C1a/C1b in the draws above.

| Row | Limit | Unit | tt | ss | ff | Margin | From |
|---|---|---|---|---|---|---|---|
| C1a/C1b - 1 by charge at 1.8 V on the gates and 0.4 V on SUM, extracted array: what the drawing adds. The capacitors' own random mismatch is not in the kit's models, and the error model carries it | at least -0.05, at most 0.05 | % | -0.0039643 to 0.0054511 | -0.0044533 to 0.0059379 | -0.0034785 to 0.0059632 | 0.04404 | layout |
| C1/C2 - 1 (C1 = C1a + C1b) by charge at 1.8 V on the gates and 0.4 V on SUM, extracted array: what the drawing adds. The capacitors' own random mismatch is not in the kit's models, and the error model carries it | at least -0.05, at most 0.05 | % | 0.0030089 to 0.0096993 | -0.0094798 to -0.0028001 | 0.0077484 to 0.014955 | 0.03505 | layout |

### Plots

The plots were written by `python3 -m tools.plots /tmp/ci/build/signoff/boucla --name "CI run of 97a29da"` (what `make plots` runs, with the run named) from the run folder of the column's configuration in that CI run. Each names that folder in its title, with the kind of netlist its data come from.

![Loop gain and phase](boucla_loop.png)

Loop gain and phase of the residue amplifier in phases F, A and H at OUT = 1.8 V, at the corner of the lowest phase margin (amp_loop, extracted array with every other block on its schematic).

![Settling of OUT](boucla_settle.png)

OUT through the amplify phase for the three largest steps of the settle bench, at the corner of its largest error. The dashed line is where the bench reads the end of the phase (settle, extracted array with every other block on its schematic).

![Code error against input](boucla_code_error.png)

Converted code less the ideal code against the input, from the transistor conversions of convert_tt and convert_all at tt, ss and ff (extracted array with every other block on its schematic). Where the run holds the agree bench, the model's codes for the same inputs are drawn as open markers, and the title says whether they are there. With the split DAC the C-V curve of the gate capacitors is expected to leave a smooth bow here, which is INL and not DNL.

![DNL and INL](boucla_dnl.png)

DNL and INL against code from the error model, split beside non-split on the same capacitors, at the corner and seed with the largest DNL of the dnl row (model).

### Layout

![boucla_capdac layout](boucla_capdac_layout.png)

The array is drawn as one column of eighteen units of 5.4 um by 6 um, from the bottom dummy, C2, C1a, C1b, C2, C1b, C2, C2, C1a, then the mirror image C1a, C2, C2, C1b, C2, C1b, C1a, C2, and a dummy, in common centroid with mirrored gate routing, 17.9 um by 224.5 um. SUM and C1's source/drain line run on the left, shielded by VSS, and the gate lines on the right. The SUM switches sit below the units, and the eight level shifters with the transmission gates they drive sit above them. The picture is rendered from the GDS by the layout script.
