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

Every figure below comes from one run of `make crossings CORES=2` on the tree that this file was committed with, with the extracted array and every other block on its schematic. A dash marks a bench that is not run at that corner. The offset and ratio rows give the range over the ten samples, and the settle rows give the worst of the three steps.

| Figure | Unit | ss_high_supply | ff_low_supply | ss_low_rc | ff_high_rc | sf_low_supply | fs_low_supply |
|---|---|---|---|---|---|---|---|
| Bias start-up, worse case | us | 0.406 | 0.383 | 0.373 | 0.439 | – | – |
| Bias start-up, supply ramp | us | 0.174 | 0.102 | 0.128 | 0.169 | – | – |
| Amplifier gain, lowest | dB | 78.2 | 76.5 | 79.1 | 83.1 | – | – |
| Over-range detector input at 2.2 V | nA | 0.000 | 0.000 | 0.000 | 0.000 | – | – |
| Phase margin, lowest | deg | not measured | 80.3 | not measured | 82.5 | – | – |
| Settling error, drift taken out | LSB | 0.006 | 0.001 | 0.000 | 0.010 | 0.001 | 0.000 |
| Settling error, uncorrected | LSB | -0.176 | -0.621 | -0.189 | -0.597 | -0.187 | -0.194 |
| Drift of OUT over 5 us of hold | LSB | 0.099 | 0.342 | 0.104 | 0.332 | 0.103 | 0.106 |
| Comparator at VRM + 100 mV, offset sigma | mV | 3.78 | 3.69 | 3.70 | 3.74 | 3.71 | 3.66 |
| Comparator at VRM - 100 mV, offset sigma | mV | 6.26 | 6.58 | 6.33 | 6.53 | 6.37 | 6.49 |
| Over-range trip point above VRH | mV | 5.98 to 11.87 | 8.67 to 14.28 | 6.37 to 11.83 | 8.16 to 14.23 | – | – |
| C1a/C1b - 1 | % | -0.0063 to 0.0069 | -0.0069 to 0.0063 | -0.0059 to 0.0071 | -0.0067 to 0.0071 | – | – |
| C1/C2 - 1 | % | -0.0064 to 0.0062 | -0.0063 to 0.0076 | -0.0079 to 0.0045 | -0.0086 to 0.0039 | – | – |

Every block works and meets its row at every crossing where it was measured, and the run ended in SIGNOFF FAIL for one reason only. At both ss crossings, amp_loop's operating point did not converge at some of its nine phase and level points (phase F at 1.8 V at ss_low_rc, phases F and H at 2.2 V at ss_high_supply), so those runs printed no pm_min_deg. The points that did converge there gave 80.6 to 91.8 deg. An earlier run of the same configuration with the array on its schematic measured every point, with 78.7 deg at ss_low_rc and 82.0 deg at ss_high_supply as the lowest. This looks like a convergence problem of the bench with the extracted array rather than a loss of margin, but it stands open until amp_loop converges there.

The smallest margins are the gain at ff_low_supply, 4.5 dB above its limit, and the over-range trip point at ss_high_supply, whose lowest sample sits 6.0 mV above VRH. The start from the zero-current state is the slower of the two start-up cases at every crossing. The drift of OUT is more than three times as large at the hot crossings as at the others, and there the uncorrected error (-0.60 to -0.62 LSB) would miss the 0.5 LSB limit.

The run still held the trip point to 25 mV, the limit before it was tightened to 20 mV, and its highest sample (14.3 mV) meets both. The detector's input current was judged afterwards, by `signoff sim crossings/boucla_crossings.toml amp_dc`, once its row had been added, and read under 1e-8 nA at every crossing. The whole run took 32 CPU-minutes (1943 s of user and system time), 16 min 15 s on two cores.

## Not run

The whole column (convert, overrange) is not run at the crossings. The skewed corners run only comp_offset and settle, at 27 C. Mismatch is sampled ten times, not thirty.
