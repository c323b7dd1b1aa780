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

Every figure below comes from one run of `make crossings CORES=3` on commit f1a69ac, with the extracted array and every other block on its schematic (the 96/2 amplifier input pair and the bounded DC servos of amp_dc and amp_loop are in it). A dash marks a bench that is not run at that corner. The offset and ratio rows give the range over the ten samples, and the settle rows give the worst of the three steps.

| Figure | Unit | ss_high_supply | ff_low_supply | ss_low_rc | ff_high_rc | sf_low_supply | fs_low_supply |
|---|---|---|---|---|---|---|---|
| Bias start-up, worse case | us | 0.408 | 0.379 | 0.378 | 0.437 | – | – |
| Bias start-up, supply ramp | us | 0.173 | 0.104 | 0.125 | 0.169 | – | – |
| Amplifier gain, lowest | dB | 78.3 | 77.6 | 79.6 | 84.0 | – | – |
| Over-range detector input at 2.2 V | nA | 0.000 | 0.000 | 0.000 | 0.000 | – | – |
| Phase margin, lowest | deg | 80.5 | 76.6 | 76.6 | 79.7 | – | – |
| Settling error, drift taken out | LSB | 0.006 | 0.003 | 0.000 | 0.021 | -0.007 | 0.000 |
| Settling error, uncorrected | LSB | -0.178 | -0.619 | -0.189 | -0.600 | -0.190 | -0.194 |
| Drift of OUT over 5 us of hold | LSB | 0.100 | 0.342 | 0.104 | 0.330 | 0.104 | 0.106 |
| Comparator at VRM + 100 mV, offset sigma | mV | 3.78 | 3.69 | 3.70 | 3.74 | 3.71 | 3.66 |
| Comparator at VRM - 100 mV, offset sigma | mV | 6.26 | 6.58 | 6.33 | 6.53 | 6.37 | 6.49 |
| Over-range trip point above VRH | mV | 5.98 to 11.87 | 8.67 to 14.28 | 6.37 to 11.83 | 8.16 to 14.23 | – | – |
| C1a/C1b - 1 | % | -0.0063 to 0.0069 | -0.0069 to 0.0063 | -0.0059 to 0.0071 | -0.0067 to 0.0071 | – | – |
| C1/C2 - 1 | % | -0.0064 to 0.0062 | -0.0063 to 0.0076 | -0.0079 to 0.0045 | -0.0086 to 0.0039 | – | – |

Every block works and meets its row at every crossing, and the run ended in SIGNOFF PASS. An earlier run, before amp_dc and amp_loop bounded their DC servos, found no operating point for amp_loop at both ss crossings (doc/failures.md). No case needed a row of its own in the CI configuration.

The smallest margins are the gain at ff_low_supply, 5.6 dB above its limit, and the over-range trip point at ss_high_supply, whose lowest sample sits 6.0 mV above VRH. The start from the zero-current state is the slower of the two start-up cases at every crossing. The drift of OUT is more than three times as large at the hot crossings as at the others, and there the uncorrected error (-0.60 to -0.62 LSB) would miss the 0.5 LSB limit, which is why settle judges the drift-corrected error.

The whole run took 27 CPU-minutes (1642 s of user and system time), 12 min 42 s with three simulations at a time.

## Not run

The whole column (convert, overrange) is not run at the crossings. The skewed corners run only comp_offset and settle, at 27 C. Mismatch is sampled ten times, not thirty.
