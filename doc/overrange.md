# Over-range limit

Above full scale the residue runs away. With VIN at or above VRH every digit is 2, and each amplify phase doubles the excess over VRH. On the first schematic, convert at ff with vin = 2.2023 V drove OUT to 3.30 V and put 2.79 V across C1a, C1b and C2. The oxide is rated for 1.8 V, and the specification keeps every gate capacitor between 1.0 and 1.8 V.

We limit it with an over-range detector and the controller, not with a clamp on OUT.

## Why not a clamp

Once OUT is held at a level Vc, the amplifier can no longer hold SUM, and charge conservation pulls SUM down by about half of the excess. C2 then settles near 2 Vc - VRH - VSUM, so the clamp has to act near VRH + 25 mV to keep 1.85 V across C2. At ff and 70 C the amplifier's output conductance is about 4.5 nS, so the clamp may draw no more than about 0.2 nA at OUT = 2.2 V or the gain falls below 72 dB. A diode or MOS clamp changes its current by one e-fold in 30 mV at 70 C, so it cannot go from 0.2 nA at 2.2 V to several uA at 2.225 V. An active clamp needs its own amplifier, whose offset eats the same 25 mV window, and a second loop on OUT whose stability has to be shown in every phase.

## The detector

boucla_ovr is a static two-stage comparator with OUT on one input and the VRH pin on the other, biased from the amplifier's vbn at about 2 uA a stage. The pair runs in weak inversion, and its VRH-side device is 25/20 as wide as its OUT-side device, so OUT must stand n kT/q ln(1.25) above VRH before the detector trips. That is about 10 mV, and it grows with temperature. The output reaches the controller through a thick-oxide inverter on DVDD and a thin buffer.

A dynamic comparator like boucla_comp was the first choice, strobed on its own clock. Its kickback turned out to set the threshold. A pair four times boucla_comp's pulled OUT down by 55 to 75 mV at each strobe while the VRH pin hardly moved, and the threshold in the loop came out at 23 to 31 mV where the width ratio alone gave 3 to 4 mV (short transients run by the fresh review of this plan, schematic blocks with the extracted array, nominal devices). The static detector has no kickback, and its threshold is a DC figure that ovr_offset measures.

The threshold t must stay between 0 and 25 mV:

- A residue that passes the detector is below VRH + t, and the next amplify phase doubles its excess before the detector looks again. With the amplifier's offset Vos added in each cycle, OUT reaches at most VRH + 2t + Vos, and C2 carries OUT - VSUM, at most 1.8 V + 2t + Vos. At t = 20 mV and Vos = 10 mV that is 1.85 V, so the project holds t to 20 mV.
- A residue at or above VRH gives 2 in every later digit anyway, because 2 r - VRH >= r for r >= VRH. Forcing the later digits to 2 therefore changes no code while t > -Vos. A detector that tripped below VRH would force 2 on a residue that should have given a smaller digit, and the code would jump by up to |t| / 2^k at the input in cycle k, a missing-code error.

## Sequence

The controller samples the detector at the clock edge that enters clock 31 of every round. In round 0 that is 450 ns into F (F is clocks 22 to 31), and in each later round it is in the middle of H, long after OUT has settled (H is clocks 22 to 43, s1v opens at 42 and the main comparators are strobed at 43). A trip sets the over-range flag. From then on:

- every digit that is still to be taken is 2, whatever the comparators say, so the code is 1022;
- from the next round on, rst, pre, fb, s1o and s1s are held closed, and the DAC switches and s1v stay open. OUT is held at VRH by pre and SUM at VSUM by rst, so C1a, C1b and C2 each carry VRH - VSUM = 1.8 V;
- in the closing clock of the conversion rst, pre and s1s stay closed and fb and s1o open, so that the next conversion's S starts with one clock before smp closes. A trip in H(8) enters the hold only in that closing clock, so fb and s1o open as rst and pre close, and C1 and C2 keep the last residue less VSUM, at most 1.8 V + 2t + Vos.

Entering the hold, s1s closes two clocks after s1v opened, and pre and rst close at the same edge. No switch pair that shares a node closes against the other. OUT only moves down, from at most VRH + 2t + Vos to VRH.

The preset of OUT is its own signal, pre, released at clock 22 as F begins, while rst releases SUM at clock 20 as before. On the first schematic one signal did both, and OUT ran open-loop from 2.2 V to about 2.48 V in the two clocks before F.

## What it costs

- The detector's input is a gate, so at OUT = 2.2 V it draws leakage only. amp_dc measures that current at every corner, against a project row of 0.2 nA at ff and 70 C, and amp_dc, amp_loop and settle all load OUT with the detector.
- About 4 uA from AVDD, 13 uW at 3.3 V.
- An input beyond the range is sampled across the capacitors in phase S whatever follows, so the datasheet gives the input's absolute limit: VSUM + 1.85 V = 2.25 V.
- Below full scale nothing is stressed. The residue falls, the capacitors go towards depletion and the code is 0.

## Checks

| Check | What it holds |
|---|---|
| overrange | four conversions in one run through the controller: 2.205 V, 1.8052 V, 1.3 V and 1.8052 V through the 2 kohm source. Codes 1022 and 0, the two mid-scale codes within 1 LSB of each other, at most 1.85 V across any array capacitor at the end of each phase from F on, with the transient peak printed beside it |
| convert | the same two capacitor figures for normal inputs, and at 2.24 V with three mismatch seeds at ff: code 1022 and at most 1.85 V across any array capacitor at the end of each phase from F on |
| ovr_offset | the detector's threshold against the VRH pin, 30 fixed seeds at every corner, every sample between 0 and 20 mV |
| amp_dc | the detector's input current at OUT = 2.2 V |
| controller bench | trips in F and in later rounds, the hold pattern clock by clock, no residue past VRH + 2t, the digits after a trip are 2 even when the comparators say 0, and the detector is sampled at no other edge |

## Results

In the clean-clone CI run of commit f1a69ac (extracted array, every other block on its schematic, no mismatch), overrange gave 1022 for 2.205 V and 0 for 1.3 V at tt, ss and ff, the same code for 1.8052 V after either, and at most 1.826 V across any array capacitor at the end of a phase from F on (transient peak 1.842 V, at ff). ovr_threshold held every one of 30 seeds between 5.98 and 16.55 mV, and the detector's input drew under 1e-8 nA at 2.2 V.

The 2.205 V input of the overrange bench is only 5 mV above VRH, less than a column's offset, so the over-range case with mismatch has its own input. 2.24 V lies 40 mV above VRH and 10 mV under the 2.25 V limit. The amplifier's offset reaches the input about twice, and with the 192/2 pair, the 28/4 mirror and the 18/12 sinks amp_offset reads at most 4.3 mV over 30 seeds at every corner. The column's offset is about 2.1 times the amplifier's offset plus 0.9 mV of switch injection. model_dnl's nine converged seeds at ss gave that line within 0.06 mV with the 96/2 pair, and with the 192/2 pair it puts the column's offset at -5.3 to +4.6 mV over model_dnl's ten seeds and at -8.1 to +5.9 mV over all 30, an estimate and not a model_dnl run. One conversion a seed at ff, three seeds, gave 1022 every time, and at most 1.8411 V across an array capacitor, at the end of F (signoff sim of convert at vin = 2.24 V, schematic blocks with the extracted array). F carries the sampled input less VSUM, so that figure follows the input, and the later phases of the hold carry 1.799 V. In the CI run of 97a29da (clean clone, empty HOME), model_dnl's 30 seeds put the column's offset at -4.95 to +4.30 mV (model), and the three seeds at 2.24 V gave 1022 each with at most 1.8406 V (extracted array, schematic blocks).
