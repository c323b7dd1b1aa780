# Boucla column ADC datasheet

Boucla is one column of a 10-bit cyclic ADC for the readout chip of a capsule-endoscope image sensor, on SKY130. It converts a single-ended pixel level between VRL = 1.4 V and VRH = 2.2 V in 385 clocks, 19.25 us at 20 MHz, or a pixel's reset and signal levels as one CDS pair in 770 clocks, and it sleeps at a few nA between rows. The analog core runs from AVDD on g5v0d10v5 devices, and the controller and the switch drive run from DVDD.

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
| boucla_power | DVDD sense that holds every level shifter open while DVDD is absent, and the analog enable's level shifter |
| boucla_ctrl | SystemVerilog controller: phase sequencer, over-range hold, shift-add, CDS pair and power-down |

## Key figures

The figures are from the CI run named under Results, at the worst of the tt, ss and ff corners unless a corner is given.

| Quantity | Value | From |
|---|---|---|
| Resolution | 10 bits, codes 0 to 1022, LSB 0.78125 mV | design |
| Conversion time | 385 clocks, 19.25 us at 20 MHz; a CDS pair 770 clocks | controller |
| Largest \|DNL\|, untrimmed, 10 seeds at each corner, with the gate capacitors' oxide mismatch drawn | 0.222 LSB (ss) | model |
| The same without the oxide term | 0.107 LSB (ss) | model |
| Largest \|INL\|, endpoint fit | 6.2 LSB, a smooth bow from the C-V curve | model |
| Non-split DAC's DNL over the split DAC's, same capacitors | 12.3 or more | model |
| Input-referred noise at 70 C | 0.115 mV rms, and 0.165 mV for a CDS result, estimates from .noise and kT/C | schematic |
| Input-referred offset of the column, 30 seeds | -4.2 to +5.3 mV, taken out by CDS | model |
| CDS result of a pair at one level, every corner and three seeds at ff | 0 LSB | extracted array |
| Residue amplifier offset, 90 seeds | -3.9 to +4.2 mV | extracted array |
| Average power at tt and 3.3 V | 0.160 mW | extracted array |
| Current while powered down, AVDD and references together | 2.4 nA (tt), 7.1 nA (ff) | extracted array |
| Wake-up of the bias generator | 0.60 us at worst; the controller waits 2 us | schematic |
| Current from VRH and from VIN with DVDD absent, over any 100 ns | 0.43 uA and 0.07 uA at worst | extracted array |
| Residue amplifier gain and phase margin | 82.5 dB (ss) and 71.1 deg (ff) | extracted array |
| Drawn area of the capacitor array, switches and level shifters | 4036 um2, 17.90 um by 225.46 um | layout |

The amplifier, bias, power control, ladder, comparators and detector are not drawn yet, so the column's whole area is not known.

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

The wait of 40 clocks, 2 us at 20 MHz, covers the bias generator's wake-up of at most 0.60 us at the corners (CI run of c02a213) and 0.63 us at the crossings (the crossings run of a5ac367), both bias_start's woken case on the schematic, and the ladder taps' return to within 0.1 mV in under 0.8 us (a deck of the ladder at tt, ss and ff, schematic, run by hand), with more than twice that to spare. A pd that rises during a wake-up lowers en again at once. rst_n low parks the array with en low at once, whatever the controller was doing, so after reset the column always wakes before it converts.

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

The amplifier's input offset reaches the input about twice, once in F and once through the amplify phases, and the column's input-referred offset spans -4.2 to +5.3 mV over model_dnl's 30 seeds. The nominal overrange bench converts 2.205 V, 5 mV above VRH, without mismatch. With mismatch, three seeds at ff each convert 2.24 V, above VRH by more than the worst of those offsets and below the 2.25 V input limit: each gives 1022, with at most 1.8406 V across any array capacitor at the end of each phase from F on (rows overrange_mc_high and overrange_mc_cap_voltage).

## Digital CDS

An image sensor's pixel gives its reset level first and its signal level after the charge transfer, and the picture is their difference. With cds high the column converts both, and the controller gives the reset code less the signal code. Whatever is the same in both conversions cancels: the column's own offset (the amplifier's offset reaches the input about twice and the switches' injection once), the pixel's reset noise, and the slow noise of the amplifier. The C-V curve of the gate capacitors does not cancel, because the two levels sit at different places on the smooth bow that it leaves. Between 2.1 V and 1.8052 V, for example, the bow alone differs by about 4 LSB in the error model at tt. The bow is the same in every column, so it shows in the picture as a gentle gamma, not as stripes.

The rows judge what CDS must cancel. A pair with the reset and signal levels both at 1.8052 V gives 0 LSB at tt, ss and ff without mismatch, and 0 LSB at three mismatch seeds at ff, where the signal conversion alone is -7 to -2 LSB off its ideal code (rows cds_zero, cds_zero_mc and convert_mc, extracted array). Each of these pairs starts powered down, so its reset conversion is the first after a wake-up. A bright pixel, reset at 2.15 V and signal at 1.45 V, gives 2 LSB more than the ideal difference of 896 at tt on transistors, and the error model, fed by the block decks of the same corner, gives 2 LSB (rows cds_swing and cds_swing_model).

The two conversions draw their kT/C noise and the amplifier's white noise independently, so those add in power, and the CDS result carries 0.165 mV rms at 70 C at worst against 0.115 mV for one conversion (rows noise_cds and noise, an estimate from .noise and kT/C, schematic). The estimate takes the slow part of the amplifier's noise, below 50 kHz, through the pair's own filter, 4 sin^2(pi f T) with T = 19.25 us, which passes 0.024 to 0.027 mV of it. The column's offset and the pixel's reset noise are not in the figure, because they cancel.

## Power-down

A capsule's column bank converts 320 rows a frame at a few frames a second, and sleeps in between. With pd high the controller parks the array between conversions and lowers en (see Timing). The bias generator then holds each of its gate lines at its rail, so the amplifier's and the detector's currents stop, the ladder is cut from VRH by a switch, and the detector's output is held low. The comparators are dynamic and draw nothing with the strobe low. Every node of the column is held: SUM and C1's source and drain at VSUM, every gate line and OUT at VRL.

| Quantity | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| Current from AVDD, VRH, VRL and VSUM together while powered down | 2.4 nA | 2.3 nA | 7.1 nA | 0.5 uA | extracted array, row standby |
| Bias generator wake-up, from en rising until every bias current is within 5 % | 0.56 us | 0.60 us | 0.51 us | 1 us | schematic, row bias_wake |
| The same in a CDS pair's wake-up, the whole column | 0.56 us | 0.61 us | 0.51 us | reported | extracted array, row wake |

The standby current is leakage and boucla_power's DVDD sense, which draws about 1 nA at ff with DVDD present. The controller waits 40 clocks, 2 us, after raising en, more than three times the slowest wake-up. The first conversion after a wake-up is as good as any other: each cds_zero pair starts from power-down, and its two codes agree.

At a capsule's frame rates the column draws the conversion's power only while it is awake. Waking for each row, converting it and sleeping again until the next row, with the conversion's power at tt from the power row and the standby current at tt taken at AVDD:

| Frames a second | Mode | Awake share | Average power (uW) |
|---|---|---|---|
| 2 | single | 1.37 % | 2.2 |
| 2 | CDS | 2.60 % | 4.18 |
| 6 | single | 4.11 % | 6.59 |
| 6 | CDS | 7.80 % | 12.5 |

`python3 -m tools.duty_power values.csv` makes this table from a run's figures. It takes the conversion's power for the whole time awake, wake-up included, which overstates the wake-up, where nothing switches.

## Power-up and supply order

The transmission gates' PMOS halves on VRH and VIN sit in wells on AVDD, so the references and VIN must come up after AVDD, or with it, and never stand above it. DVDD may come up at any time after AVDD. While DVDD is absent the column reads every control as low: a DVDD sense in boucla_power raises hold, which forces every level shifter to read its input as low, so every transmission gate is open and en reads as disabled. hold releases at 0.9 to 1.2 V of rising DVDD and rises again at 0.5 to 0.8 V of falling DVDD, and it comes up with AVDD, whatever the references do (DC sweeps of boucla_power at the corners and crossings, schematic, run by hand).

rst_n must be held low while DVDD comes up, and for at least one clock edge after. In reset the controller parks the array with en low, so the column is powered down, and it wakes the column only when rst_n rises. If rst_n were high while DVDD came up, the controller's registers would start at random, and a DAC's two switches on one gate line could close together until the first clock edge.

The unpowered bench ramps AVDD in 1 us with DVDD at 0, then the references and VIN (at 2.2 V, the top of its range) in 1 us, then DVDD in 1 us with the controller in reset. The largest current from each source, averaged over 100 ns from the moment it is applied:

| Source | tt | ss | ff | Limit |
|---|---|---|---|---|
| VRH | 0.42 uA | 0.43 uA | 0.41 uA | 1 uA |
| VIN | 0.070 uA | 0.070 uA | 0.068 uA | 1 uA |

Almost all of it charges the pins' own capacitance on their ramp. The bare peaks, 2.4 uA on VRH and 1.5 uA on VIN at worst, last a few ns as the parked switches close with DVDD, about 10 fC. With the level shifters of the first design, which had no hold, the same bench drew 132 uA from VRH and 50 uA from VIN at tt (schematic, run by hand), because both halves of every transmission gate conducted.

## Results

Every figure and plot below comes from one CI run: .ci/run on a clean clone of commit c02a213 with an empty HOME, 41 min on 8 cores and 95.8 times the CPU of one extracted conversion at tt (the README's CI time gives how that unit has grown). signoff/boucla.toml and signoff/boucla_capdac.toml both ended in SIGNOFF PASS, with every row met. Each planted fault (four in circuits, one in the layout and two in the logic) was caught. signoff/pending holds two items about the sign-off command itself: the gate capacitors' oxide mismatch, which its models leave out and which the error model draws from the kit's coefficient, and the header line that the list of agree's inputs becomes.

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
| Residue amplifier phase margin on its switched-capacitor load, lowest over its feedback phases | at least 60 | deg | 73.7 | 74.785 | 71.124 | 11.12 | extracted |
| Residue error at the end of the 1 us amplify phase, extracted array with schematic amplifier | at least -0.5, at most 0.5 | LSB | -0.00088092 | -0.00089513 | 0.0037367 | 0.4963 | extracted |
| Offset sigma of the comparator at VRM + 100 mV, ladder included | at most 20 | mV | 4.9074 | 4.8756 | 4.8783 | 15.09 | schematic |
| Offset sigma of the comparator at VRM - 100 mV, ladder included | at most 20 | mV | 4.7174 | 4.691 | 4.8759 | 15.12 | schematic |
| Largest \|DNL\| over every code, untrimmed, model fed by transistor benches, worst corner and seed | at most 0.5 | LSB | 0.046472 to 0.19031 | 0.039036 to 0.22165 | 0.038734 to 0.18097 | 0.2784 | model |
| Largest \|DNL\|, stretch target | at most 0.25 | LSB | 0.046472 to 0.19031 | 0.039036 to 0.22165 | 0.038734 to 0.18097 | 0.02835 | model |
| Modelled DNL of the non-split DAC over that of the split DAC, same capacitors | at least 4 |  | 15.066 to 61.604 | 12.264 to 72.02 | 16.45 to 76.648 | 8.264 | model |
| Largest \|INL\|, endpoint fit, reported only | reported | LSB | 5.7573 to 6.0156 | 5.7166 to 5.9671 | 5.9625 to 6.2254 | – | model |
| Input-referred thermal noise at 70 C, estimated from .noise and kT/C | at most 0.23 | mV | 0.11398 | 0.11263 | 0.11516 | 0.1148 | schematic |
| Average power from the analog supply and the VRH, VRL and VSUM sources during one conversion | at most 0.35 | mW | 0.15924 to 0.1602 | – | – | 0.1898 | extracted |
| Converted code less the ideal code, DC inputs across full scale, transistors with the controller | at least -12, at most 12 | LSB | -5 to 1 | – | – | 7 | extracted |
| Converted code less the ideal code on six DC inputs, every corner; the error of largest magnitude, from agree's transistor conversions | at least -12, at most 12 | LSB | -5 | -5 | -5 | 7 | extracted |
| Model code less transistor code on six DC inputs, model fed by block benches at the same corner; the difference of largest magnitude, one run converting the six in turn | at least -1, at most 1 | LSB | 1 | 0 | 0 | 0 | model |
| Bias generator start-up: time from the supply reaching 90 % until every bias current is within 5 % of its final value | at most 20 | us | 0.55863 | 0.60437 | 0.50966 | 19.4 | schematic |
| Drawn core area (capacitor array, switches, level shifters), reported only | reported | um2 | 4035.7 | 4035.7 | 4035.7 | – | configured |
| Self-checking controller bench around the behavioural converter: failed checks | at most 0 |  | 0 | – | – | 0 | configured |
| Controller outputs that are unknown after reset, Icarus | at most 0 |  | 0 | – | – | 0 | configured |
| Worst setup slack of the routed controller, slow and fast corners, 5 % derate | at least 0 | ns | 18.988 | – | – | 18.99 | configured |
| Worst hold slack of the routed controller, slow and fast corners, 5 % derate | at least 0 | ns | 0.0995 | – | – | 0.0995 | configured |
| Routing and DRC violations of the routed controller | at most 0 |  | 0 | – | – | 0 | configured |
| C0 of the unit gate capacitor, C(V) = C0 (1 + a1 V + a2 V^2) fitted over 1.0 to 1.8 V across it | reported | fF | 200.96 | 201.2 | 199.05 | – | configured |
| First-order voltage coefficient a1 of the unit gate capacitor | reported | 1/V | 0.28807 | 0.28938 | 0.29709 | – | configured |
| Second-order voltage coefficient a2 of the unit gate capacitor | reported | 1/V2 | -0.077848 | -0.078574 | -0.080013 | – | configured |
| Current into the over-range detector's input at OUT = 2.2 V | at most 0.2 | nA | 0 | 0 | 0 | 0.2 | extracted |
| Residue amplifier input-referred offset in the amplify configuration, OUT at VRM, every mismatch sample | reported | mV | -3.7066 to 4.0957 | -3.8537 to 4.1993 | -3.5386 to 3.9543 | – | extracted |
| Residue error at the end of the 1 us amplify phase against OUT 10 us later, without the drift correction, reported only | reported | LSB | -0.0011947 | -0.0018232 | -0.2161 | – | extracted |
| Offset sigma of the comparator at VRM + 100 mV, sized for the ninth digit | at most 8 | mV | 4.9074 | 4.8756 | 4.8783 | 3.093 | schematic |
| Offset sigma of the comparator at VRM - 100 mV, sized for the ninth digit | at most 8 | mV | 4.7174 | 4.691 | 4.8759 | 3.124 | schematic |
| Over-range detector trip point above the VRH pin, every sample | at least 0, at most 20 | mV | 6.3482 to 15.148 | 5.5083 to 14.308 | 7.9011 to 16.701 | 3.299 | schematic |
| Input-referred noise of a CDS result at 70 C, estimated from .noise and kT/C | at most 0.23 | mV | 0.1632 | 0.16157 | 0.16457 | 0.06543 | schematic |
| Bias generator wake-up: time from en rising after power-down until every bias current is within 5 % of its final value | at most 1 | us | 0.55863 | 0.60437 | 0.50811 | 0.3956 | schematic |
| Current from the analog supply and the VRH, VRL and VSUM sources while powered down, array parked, sum of magnitudes | at most 0.5 | uA | 0.0024484 | 0.0023189 | 0.0070565 | 0.4929 | extracted |
| Code of a 2.24 V input with fixed mismatch seeds, above VRH by more than the column's worst offset and under the 2.25 V input limit | at least 1022, at most 1022 |  | – | – | 1022 | 0 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, 2.24 V input, fixed mismatch seeds | at most 1.85 | V | – | – | 1.8398 to 1.8406 | 0.00939 | extracted |
| CDS result with reset and signal levels both 1.8052 V, the pair's first conversion the first after wake-up | at least -1, at most 1 | LSB | 0 | 0 | 0 | 1 | extracted |
| CDS result with reset and signal levels both 1.8052 V, fixed mismatch seeds | at least -1, at most 1 | LSB | – | – | 0 | 1 | extracted |
| Converted code less the ideal code at 1.8052 V, fixed mismatch seeds, the signal conversion of the cds_zero_mc pairs | at least -12, at most 12 | LSB | – | – | -7 to -2 | 5 | extracted |
| Time from the analog enable rising until every bias current is within 5 % of its level as the pair begins, cds_zero runs, reported only | reported | us | 0.55605 | 0.61192 | 0.50554 | – | extracted |
| CDS result less the ideal difference, reset 2.15 V and signal 1.45 V, reported only | reported | LSB | 2 | – | – | – | extracted |
| Code of a 2.205 V input, above VRH by more than any offset of the column | at least 1022, at most 1022 |  | 1022 | 1022 | 1022 | 0 | extracted |
| Code of a 1.3 V input, below VRL | at least 0, at most 0 |  | 0 | 0 | 0 | 0 | extracted |
| Code at 1.8052 V after a 1.3 V input less the code at 1.8052 V after a 2.205 V input | at least -1, at most 1 | LSB | 0 | 0 | 0 | 1 | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, over- and under-range inputs | at most 1.85 | V | 1.8245 | 1.8229 | 1.8262 | 0.02384 | extracted |
| Transient peak across an array capacitor from F on, over- and under-range inputs, reported only | reported | V | 1.8281 | 1.8259 | 1.8287 | – | extracted |
| Largest current from VRH over 100 ns with DVDD absent, from the references' ramp through DVDD rising with the controller in reset | at most 1 | uA | 0.42157 | 0.43151 | 0.41238 | 0.5685 | extracted |
| Largest current from VIN at 2.2 V over 100 ns with DVDD absent, from its ramp through DVDD rising with the controller in reset | at most 1 | uA | 0.069798 | 0.06993 | 0.067589 | 0.9301 | extracted |
| Instantaneous peak of the current from VRH in the same run, switching edges included, reported only | reported | uA | 2.2266 | 2.3726 | 1.8154 | – | extracted |
| Instantaneous peak of the current from VIN in the same run, switching edges included, reported only | reported | uA | 1.4377 | 1.5252 | 1.1968 | – | extracted |
| Analog supply current with DVDD absent and the references applied, reported only | reported | nA | 3.0711 | 1.447 | 23.054 | – | extracted |
| Largest voltage across an array capacitor at the end of each phase from F on, normal inputs | at most 1.85 | V | 1.7996 | 1.7997 | 1.7995 | 0.05034 | extracted |
| Transient peak across an array capacitor from F on, normal inputs, reported only | reported | V | 1.8369 | 1.8303 | 1.8302 | – | extracted |
| Model's CDS result less the ideal difference, reset 2.15 V and signal 1.45 V, reported only | reported | LSB | 2 | – | – | – | model |
| Input-referred offset of the column, model fed by transistor benches, reported only | reported | mV | -3.6833 to 5.2408 | -4.1808 to 5.329 | -3.1036 to 5.1076 | – | model |
| Largest \|DNL\| over every code, model fed by transistor benches, typical corner without mismatch and so without the oxide term | at most 0.5 | LSB | 0.035894 | – | – | 0.4641 | model |
| C1a/C1b - 1 from the gate capacitors' oxide-thickness mismatch, drawn per unit from the kit's coefficient and the seed, not simulated, reported only | reported | % | -0.079151 to 0.078921 | -0.079151 to 0.078921 | -0.079151 to 0.078921 | – | model |
| C1/C2 - 1 from the gate capacitors' oxide-thickness mismatch, drawn per unit from the kit's coefficient and the seed, not simulated, reported only | reported | % | -0.059551 to 0.054293 | -0.059551 to 0.054293 | -0.059551 to 0.054293 | – | model |
| Largest \|DNL\| of the dnl row's runs without the drawn oxide term, capacitors as the extracted array simulates, reported only | reported | LSB | 0.035616 to 0.092652 | 0.0355 to 0.1074 | 0.038669 to 0.090888 | – | model |

The DNL rows include the gate capacitors' oxide-thickness mismatch, which the kit's continuous models leave out. model_dnl draws it per unit from the kit's reference coefficient, 3.443e-3 / sqrt(W L), seeded by the sample; it is not simulated. The oxide rows give the C1a/C1b and C1/C2 errors that those draws make, and dnl_no_oxide the DNL of the same runs without them.

The drawn array on its own, signoff/boucla_capdac.toml, with DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction clean. Because the kit's models leave out the oxide mismatch, these ratios show only what the drawing adds, with threshold mismatch seen through the C-V slope. A real array's ratio error comes mostly from the capacitors' own random mismatch, up to 0.079 % on C1a/C1b in the draws above.

| Row | Limit | Unit | tt | ss | ff | Margin | From |
|---|---|---|---|---|---|---|---|
| C1a/C1b - 1 by charge at 1.8 V on the gates and 0.4 V on SUM, extracted array: what the drawing adds. The capacitors' own random mismatch is not in the kit's models, and the error model carries it | at least -0.05, at most 0.05 | % | -0.0014866 to 0.0029734 | -0.0014845 to 0.0024742 | -0.0014908 to 0.0029817 | 0.04702 | layout |
| C1/C2 - 1 (C1 = C1a + C1b) by charge at 1.8 V on the gates and 0.4 V on SUM, extracted array: what the drawing adds. The capacitors' own random mismatch is not in the kit's models, and the error model carries it | at least -0.05, at most 0.05 | % | 0.0044956 to 0.0072257 | -0.0082428 to -0.0045319 | 0.0092393 to 0.012967 | 0.03703 | layout |

### Plots

The plots were written by `python3 -m tools.plots /tmp/ci/build/signoff/boucla --name "CI run of c02a213"` (what `make plots` runs, with the run named) from the run folder of the column's configuration in that CI run. Each names that folder in its title, with the kind of netlist its data come from.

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

The array is drawn as one column of eighteen units of 5.4 um by 6 um, from the bottom dummy, C2, C1a, C1b, C2, C1b, C2, C2, C1a, then the mirror image C1a, C2, C2, C1b, C2, C1b, C1a, C2, and a dummy, in common centroid with mirrored gate routing, 17.90 um by 225.46 um. SUM and C1's source/drain line run on the left, shielded by VSS, and the gate lines on the right. The SUM switches sit below the units, and the eight level shifters with the transmission gates they drive sit above them, each with the device that holds it open while DVDD is absent, on a hold line in metal 3. The picture is rendered from the GDS by the layout script.
