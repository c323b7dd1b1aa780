# Error and noise model

The model converts inputs the way the column does, by charge conservation on SUM. Every capacitor is a gate capacitor with Q(V) = C0 (V + a1 V^2/2 + a2 V^3/3) for the voltage V from its gate to its source/drain, and each phase (S, F, then A(k) and H(k) for k = 1..8) gives one equation in OUT, which is solved for all inputs at once by Newton's method, with bisection as a fall-back. The same parameters drive the split DAC of the circuit and, for comparison, a non-split DAC whose C1 goes to VRM as one capacitor at D = 1. From a sweep and a bisection of every code edge the model gives DNL and INL, and from kT/C and the amplifier's noise the input-referred noise.

The parameters come from block simulations at one corner and mismatch sample, run by tools/blockdecks.py for the model_dnl bench (DNL, INL and the non-split ratio) and the agree bench (codes beside the transistor conversions). The step deck is benches/model/step.sp, the sum_cap deck benches/model/sum_cap.sp and the trips deck benches/model/trips.sp. Every deck that holds the array runs with gmin = 1e-15, so that ngspice's default gmin does not add about 8 pA to the leakage of SUM.

## Parameters

A JSON object with exactly these names, in SI units. A missing, unknown, repeated, non-numeric or non-finite entry is refused, and so is a record that no column could have (for example C2/C1 or C1a/C1b outside 0.8 to 1.25, VRH not above VRL, trip points outside VRL to VRH, or a gain below 20 dB).

| Name | Unit | Meaning | Source |
|---|---|---|---|
| vrh, vrl, vsum | V | references as they arrive at the pins | step deck, the bench's sources through their impedance |
| c1a, c1b, c2 | F | C0 of each capacitor | cap_ratio's deck on the extracted array, divided by C(1.4 V)/C0, and in model_dnl moved by the oxide term |
| a1, a2 | 1/V, 1/V^2 | C(V) = C0 (1 + a1 V + a2 V^2) over 1.0 to 1.8 V | C-V fit of the unit |
| c_sum | F | linear capacitance of SUM to fixed nodes, the amplifier's input included | sum_cap deck |
| gain_out_v, gain_db | V, dB | open-loop gain at rising output levels, interpolated in dB and held flat outside | amp_dc |
| trip_hi, trip_lo | V | absolute OUT level, read before the strobe, at which each comparator trips with both on one OUT | trips deck, the amplifier holding OUT in a hold phase |
| settle_share | | OUT error at the end of A(k) as a share of its step, negative when under-settled | step deck, read as the settle bench reads its cases |
| drift_v | V | OUT change over one hold phase, from the junction leakage of SUM and sd1 | step deck |
| offset_f_v | V | OUT error at the end of F, offset and charge injection together | step deck, at VRM |
| offset_a1_v | V | OUT error at the end of A(1), which follows F with s1s closed throughout | step deck |
| offset_a_v | V | OUT error at the end of every later A(k), which follows a hold | step deck, from A(2) |
| amp_noise_v | V | amplifier's rms noise at OUT | noise |
| temp_c | C | temperature of the kT/C terms | noise deck, the corner's temperature |

## Oxide term

The kit's reference model of nfet_01v8 varies the gate-oxide thickness between devices with a sigma of toxe_slope / sqrt(W L), where toxe_slope = 3.443e-3 and W and L are in um. The continuous models that signoff simulates leave that line out, so mismatch there moves only the threshold voltage, and no deck sees the capacitors' own mismatch. The model_dnl bench therefore draws it. This term comes from the kit's coefficient and is not simulated.

For each drawn unit of C1a, C1b and C2 in cells/boucla_capdac.spice (an nfet_01v8 with its gate on ga, gb or g2, read with its W, L and mult from the netlist), one relative capacitance error is drawn, normal with that unit's sigma. For the 5.4 x 6 unit this is 0.060 %. Each capacitor takes the mean of its units' errors, weighted by gate area, and its C0 from the cap_ratio deck is multiplied by one plus that mean. With four units each, C1a and C1b carry 0.030 % and C2 0.021 %. The capacitance is taken to follow 1/toxe one for one, which slightly overstates it in inversion.

The draws come from a numpy generator seeded with the mismatch sample's seed, which signoff gives in SIGNOFF_SEED, so each sample draws the same errors at every corner and on every rerun. A run without a mismatch sample (SIGNOFF_SEED empty, as in the dnl_typical row) draws nothing. A missing or garbled seed, or a netlist in which a unit cannot be read, stops the bench.

model_dnl writes params.json with the oxide term applied, which is what its DNL and INL come from, and params_decks.json as the decks measured it. Besides the figures below, it prints:

| Figure | Meaning |
|---|---|
| dnl_no_oxide_lsb | dnl_max_lsb of the same run without the oxide term |
| c1a_c1b_pct, c1_c2_pct | C1a/C1b - 1 and C1/C2 - 1 in percent, as the decks measured them |
| oxide_c1a_c1b_pct, oxide_c1_c2_pct | the same ratios from the oxide draws alone, printed only when there is a sample |
| total_c1a_c1b_pct, total_c1_c2_pct | the ratios that the model converts with, both parts together |
| oxide_units | number of units drawn, 0 without a sample |

## Use

```
python3 -m model PARAMS.json [--linearity FILE.csv] [--convert 1.8052,1.5] [--cds 2.15:1.45]
```

It prints one figure per line as `name = number`, and exits with 1 and a message on stderr when the parameters are refused.

| Figure | Meaning |
|---|---|
| dnl_max_lsb, inl_max_lsb | largest \|DNL\| and \|INL\| of the split DAC, codes 1 to 1021, endpoint fit |
| dnl_nonsplit_max_lsb | largest \|DNL\| of the non-split DAC on the same capacitors |
| nonsplit_ratio | dnl_nonsplit_max_lsb over dnl_max_lsb, the latter floored at 1e-6 LSB |
| noise_in_mv | input-referred rms noise, with its parts noise_sampling_mv, noise_cycles_mv and noise_amp_mv |
| code_0, code_1, ... | split-DAC code of each input given to --convert, noiseless |
| cds_0, cds_1, ... | CDS result of each RESET:SIGNAL pair given to --cds, the reset code less the signal code |

--linearity writes code, dnl_split_lsb, inl_split_lsb, dnl_nonsplit_lsb and inl_nonsplit_lsb for codes 1 to 1021. One evaluation of both DACs takes about 0.3 s of CPU. From Python, `convert`, `convert_cds` (two conversions and their difference, each with its own noise draw when given a Generator), `run` (with digits and OUT levels), `transitions`, `linearity`, `evaluate`, `input_noise` and `reference_charges` are in the package.

## Conventions

Offsets, settling and drift act on OUT, and the charge on SUM is then recomputed from the new OUT, so each behaves like charge on SUM. A positive offset at the end of F moves every code edge down by that much, so codes move up (1 mV is 1.28 codes). An offset at the end of A(k), and a drift in H(k), reach the input divided by 2^k, in the same direction. A(1) has its own offset because it follows F, where s1s has been closed since S, so the charge that s1s injects as it opens at the end of A(1) is not yet offset by the s1v and s1s edges that every later A(k) follows. A settling share s makes the stage gain 2 + s, so it acts exactly like a C1/C2 error of s.

Noise is drawn only when `convert` or `run` is given a numpy Generator: one sample of kT/(C1 + C2) on the input in S, and one of kT/C1 + kT/C2 plus the amplifier's noise on the held residue in each H(k), which reaches the input with a power weight of 4^-k.

## Special cases

Inputs more than 0.5 V outside VRL to VRH are refused. A residue above VRH or below VRL runs away, as it does in the circuit without its over-range hold, and the model holds it 0.2 V beyond the reference so that the polynomial is not evaluated at tens of volts. This changes no digit while the trip points lie between VRL and VRH.

T(k) is the lowest input at which the code reaches k. A missing code therefore has zero width and a DNL of -1. Where the code falls back as the input rises, the last code before the fold is counted until the code climbs past it again, so the fold shows as one wide code and the codes passed twice are not counted twice.

## Checks by hand

The tests compare the model with these hand results (ideal column otherwise, VRH - VRL = 0.8 V, stage gain G = 2 + e).

| Case | Hand result | Model |
|---|---|---|
| C1a/C1b = 1.001 | 256 (C1a - C1b)/(C1a + C1b) = 0.1279 LSB at codes 383 and 639 | 0.1279 |
| trip_hi 5 mV high | odd codes 1 + 5/200 LSB wide, DNL +0.0250 | +0.0250, even codes -0.0250 |
| C1/C2 = 1.001 | 128e wider at a D(1) decision, less e for the odd code and 3e for the average width, 124e = 0.124 LSB | 0.1240 |
| settle_share = -1e-3 | as C1/C2, -0.124 LSB | -0.1240 |
| 72 dB, c_sum = 0.7 C2 | e = -(3 + c_sum/C2)/A = -9.3e-4 after the hold phase, -0.115 LSB | -0.1154 |
| a1 = -2.47e-2, non-split | mid reference off by C1 \|a1\| (VRH - VRL)^2/8/C2 = 1.98 mV at the residue, 1.26 LSB | 1.28 |
| a1 = -2.47e-2, split | slope of the bow at its ends, 4 INL/1021 = 0.0102 LSB | 0.0103 |
