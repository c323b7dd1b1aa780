# Crossings

The locked corners pair slow transistors with the low supply and the cold end, and fast transistors with the high supply and the hot end. The specification's ranges (AVDD 3.0 to 3.6 V, DVDD 1.62 to 1.98 V, 0 to 70 C) also allow the opposite pairings, and the kit lets resistors and capacitors move against the transistors. Before the corners count as closed, we run each block's shortest bench once at those crossings.

This is done outside CI by `make crossings`, which runs `signoff run crossings/boucla_crossings.toml`. The configuration sits outside signoff/ because CI runs every configuration found there. Its rows carry the limits that the column's own sign-off holds each bench to. It lists the same cells as signoff/boucla.toml and simulates them the same way: the array from its extracted layout (capacitance only), everything else from its schematic. `make crossings CORES=2` keeps it to two simulations at a time.

## Corners

| Corner | Process | AVDD (V) | DVDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_high_supply | ss | 3.6 | 1.98 | 0 | high |
| ff_low_supply | ff | 3.0 | 1.62 | 70 | low |
| ss_low_rc | ss | 3.0 | 1.62 | 0 | low |
| ff_high_rc | ff | 3.6 | 1.98 | 70 | high |
| sf_low_supply | sf | 3.0 | 1.62 | 27 | typical |
| fs_low_supply | fs | 3.0 | 1.62 | 27 | typical |

The first two swap the supply of the locked ss and ff corners, and the next two swap their resistors and capacitors. The skewed sf and fs corners are there for the circuits that rely on a ratio between NMOS and PMOS: the comparator latch and the cross-coupled DVDD to AVDD level shifters. Those sit in boucla_comp (comp_offset) and in the array's switch drivers (settle), so only those two benches run there.

## Blocks and benches

| Block | Bench | Row held | Corners |
|---|---|---|---|
| boucla_bias | bias_start | start-up at most 20 us | first four |
| boucla_amp | amp_dc, amp_loop | gain at least 72 dB, over-range detector input at most 0.2 nA at OUT = 2.2 V, phase margin at least 60 deg | first four |
| boucla_comp, boucla_ladder, boucla_lvlshift | comp_offset | offset sigma of each comparator at most 8 mV | all six |
| boucla_capdac | settle | residue error within 0.5 LSB, drift taken out | all six |
| boucla_capdac | cap_ratio | C1a/C1b and C1/C2 within 0.05 % | first four |
| boucla_ovr | ovr_offset | trip point 0 to 20 mV above VRH, every sample | first four |

comp_offset costs about 12 s of CPU a sample, so it runs ten samples here in place of the thirty that CI runs. A sigma from ten samples is known only to about 25 %. ovr_offset and cap_ratio also run ten samples.

## Results

Every figure below comes from one run of `make crossings CORES=3` on commit a5ac367, whose circuits and benches are those of the CI run of c02a213: the extracted array with every other block on its schematic, with the power-down holds, boucla_power and the comparators' cleared latches in the column. A dash marks a bench that is not run at that corner. The offset and ratio rows give the range over the ten samples, and the settle rows give the worst of the three steps.

| Figure | Unit | ss_high_supply | ff_low_supply | ss_low_rc | ff_high_rc | sf_low_supply | fs_low_supply |
|---|---|---|---|---|---|---|---|
| Bias start-up, worst case | us | 0.571 | 0.537 | 0.502 | 0.641 | – | – |
| Bias start-up, supply ramp | us | 0.305 | 0.264 | 0.273 | 0.324 | – | – |
| Bias start-up, held at zero current | us | 0.560 | 0.529 | 0.493 | 0.641 | – | – |
| Bias wake-up from power-down | us | 0.571 | 0.537 | 0.502 | 0.627 | – | – |
| Amplifier gain, lowest | dB | 81.7 | 80.4 | 84.2 | 85.3 | – | – |
| Over-range detector input at 2.2 V | nA | 0.000 | 0.000 | 0.000 | 0.000 | – | – |
| Phase margin, lowest | deg | 75.5 | 71.0 | 70.7 | 75.0 | – | – |
| Settling error, drift taken out | LSB | 0.006 | 0.001 | 0.000 | 0.005 | 0.000 | 0.000 |
| Settling error, uncorrected | LSB | 0.015 | -0.225 | -0.001 | -0.218 | -0.002 | -0.003 |
| Drift of OUT over 5 us of hold | LSB | -0.005 | 0.124 | 0.001 | 0.120 | 0.001 | 0.002 |
| Over-range trip point above VRH | mV | 8.41 to 14.11 | 11.00 to 16.60 | 8.73 to 14.33 | 10.59 to 16.29 | – | – |
| C1a/C1b - 1 | % | -0.0015 to 0.0025 | -0.0020 to 0.0025 | -0.0015 to 0.0025 | -0.0015 to 0.0030 | – | – |
| C1/C2 - 1 | % | 0.0090 to 0.0125 | -0.0007 to 0.0025 | -0.0082 to -0.0045 | 0.0092 to 0.0130 | – | – |

The comparators' offset sigma over ten samples lies between 3.62 and 3.74 mV for the comparator at VRM + 100 mV and between 4.63 and 4.97 mV for the one at VRM - 100 mV over all six crossings, against 8 mV. Every block works and meets its row at every crossing, and the run ended in SIGNOFF PASS. No case needed a row of its own in the CI configuration.

The smallest margins are the gain at ff_low_supply, 8.4 dB above its limit, and the over-range trip point at ff_low_supply, whose highest sample sits 3.4 mV under 20 mV. The start from the zero-current state and the wake from power-down are the slower start-up cases at every crossing. With gmin at 1e-15 the drift of OUT is small at the cold crossings and about 0.12 LSB over 5 us at the hot ones, and there the uncorrected error (-0.22 LSB) stays within the limit too.

The power control was also checked by hand at these crossings on its schematic: boucla_power's DVDD sense draws at most 6.5 nA from AVDD with DVDD present (ff at 70 C, AVDD 3.6 V against DVDD 1.62 V) and under 1 nA elsewhere, and with AVDD settled and DVDD ramping from 0 every switch gate stayed at its off level at sf_low_supply and fs_low_supply (the NMOS gates within 15 uV of VSS, the PMOS gates within 0.2 mV of AVDD).

The run took 19 min with three simulations at a time. Its CPU was not counted.

## Not run

The whole column (convert, overrange, cds) is not run at the crossings, and neither are standby and unpowered, which run at tt, ss and ff in CI. The skewed corners run only comp_offset and settle, at 27 C. Mismatch is sampled ten times, not thirty.
