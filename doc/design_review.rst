Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. The figures in the first two columns are that
review's hand arithmetic and charge-model estimates, not simulations of this
circuit. Each finding led to a change of the plan. No limit of the specification was eased. The
last column names the test or run that covers the finding today, or says
plainly that nothing covers it yet and which part will.

Findings R1 to R9 come from the first review of the plan. C1 and C2 come from a
second reading of the plan and the specification, in which nothing was
simulated. F1 to F5 come from reading the first circuit (netlists, conversion
waveforms and a clean-clone CI run), and P1 to P9 from a fresh review of the
plans for the corners, the drawn array, the model and the datasheet. O1 to O4
come from a fresh review of the over-range plan (doc/overrange.md) against the
specification, in which the reviewer ran short transients of the first
detector on the amplifier, bias and array. Z1 to Z4 come from a fresh review of
a plan to cancel the amplifier's offset by auto-zero in unity gain, in which the
reviewer ran 15 short transients, operating points and .noise runs. The plan
was withdrawn, and the offset stays open (doc/failures.md, signoff/pending).
G1 to G5 come from a design review of the column as first signed off
(its netlists, a conversion waveform at tt, operating points with each
threshold moved in turn, a settle run with a smaller gmin, comparators on a
shared OUT, a power-up with DVDD absent, and the kit's model files), and V1 to
V5 from a fresh review of the plan for the next two pieces of work, by reading
and arithmetic. Q1 to Q4 come from a fresh review of the CDS and power-down
work as first built, in which the reviewer traced the controller's RTL and ran
short transients of the column (sig against smp, the DVDD latch pushed towards
the wrong state at ss and ff, the unpowered sequence, zero-swing pairs at ss
and ff, the CPU of the wake-up). The figures of G1, G3 to G5 and of V5 come
from the CI run of 97a29da, and those of G2, V1 to V4 and Q1 to Q4 from the CI
run of c02a213 (.ci/run on a clean clone with an empty HOME), unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At D = 1 the reference is (C1a VRH + C1b VRL)/C1, so a 0.1 % error
       between the halves costs 0.13 LSB of DNL, which the budget had no line
       for. The total came to 0.56 LSB.
     - Serious
     - Budget lines of 0.05 % for C1a:C1b and for C1:C2, interleaved units
       (C2 C1a C1b C2 C2 C1b C1a C2 between dummies) with mirrored gate lines.
       The model takes C1a, C1b and C2 separately.
     - cap_ratio on the extracted array (boucla_capdac.toml, 10 seeds at every
       corner, 0.05 % on each ratio). model_dnl, which reads C1a, C1b and C2
       separately from cap_ratio's deck on the extracted array at every corner
       and seed, and the model's test of a 0.1 % C1a:C1b error (0.128 LSB).
       cap_ratio holds only what the drawing adds; the capacitors' own
       oxide mismatch is drawn in model_dnl (G4).
   * - R2
     - The settling allowance was divided by full scale, not by the step, and
       the model had no settling term, so model_dnl would pass a circuit that
       fails.
     - Serious
     - Settling is designed to 0.1 LSB at ss and the settle bench prints the
       error as a share of the step, for the model's radix term.
     - settle at tt, ss and ff on the extracted array (error_lsb and share).
       model_dnl takes the share from its own step deck, and the model's
       test of a share of -1e-3 (-0.124 LSB). The planted fault
       amp_load_typed_ten_times, a load ten times too large, makes
       dnl_typical fail through that share.
   * - R3
     - The comparators were strobed while C1 sampled OUT, so their kickback
       (about 6 mV on OUT) was sampled onto C1 each cycle.
     - Serious
     - s1v opens first and the strobe fires in the following gap, while C1 is
       isolated.
     - The controller's Icarus test asserts that strobe never overlaps s1v,
       and the planted fault ctrl_strobe_early, a strobe one clock early,
       makes it fail. convert, overrange and agree run the real comparators.
   * - R4
     - An on nfet_g5v0d10v5 in the .noise path reads negative thermal noise,
       so the noise figure would read low or nan.
     - Serious
     - In the noise deck only, on-switches are res_high_po resistors of their
       on-resistance, and the bench fails on a non-finite or negative density.
     - noise at tt, ss and ff at 70 C, and the tests of the noise combination.
   * - R5
     - The settle figure had no reference. With nfet_01v8 capacitors the
       settled residue differs from 2 Vo - VR by up to 7 LSB.
     - Moderate
     - The error is OUT at the end of the 1 us phase less OUT after 10 us of
       the same phase.
     - settle.
   * - R6
     - Charge injection of the SUM switches and IR drop of the references were
       missing from the model, together up to 2 codes.
     - Moderate
     - s1s and s1v are the same size. The model takes VRH and VRL at the
       pins, and offsets for F, for A(1) and for the later amplify phases from
       a short transient at VRM (doc/failures.md, Error model).
     - agree at tt, ss and ff, six inputs each, within 1 LSB.
   * - R7
     - The transmission gates are weakest near 1.5 to 1.8 V at ss, 3.0 V and
       0 C, and no bench put OUT there.
     - Moderate
     - fb, s1o and smp are sized at that point. amp_loop runs with OUT at
       1.5 V, and settle has a D = 2 step from VRCH - 60 mV to about 1.48 V.
     - amp_loop and settle at ss.
   * - R8
     - The amplify window is 0.9 us once the DAC switches, and the first error
       is about 0.43 V with the DAC kick.
     - Moderate
     - gm of 35 uS or more at ss, a time constant near 60 ns.
     - settle at ss.
   * - R9
     - CI time rests on about 41 conversions of 1 to 3 min each.
     - Moderate
     - One conversion a run from a settled operating point with start high,
       only code bits and supply currents saved, planted faults on short
       benches, and one conversion timed at tt first.
     - The CPU time of one conversion and of the whole CI run, in the README.
   * - C1
     - D(9) has no redundancy, so its two trip points set code edges directly:
       an odd code is 1 + (offset_hi - offset_lo)/200 mV LSB wide. Two
       comparators that just meet 20 mV sigma differ by 28 mV sigma, 0.14 LSB,
       and a worst-of-ten-seeds DNL would almost surely fail.
     - Serious
     - The comparators are sized for about 8 mV sigma each, and the DNL
       budget gets a term (offset_hi - offset_lo)/200 mV.
     - comp_offset with 30 seeds at tt, ss and ff, and the project's own rows
       comp_offset_d9_hi and comp_offset_d9_lo at 8 mV. model_dnl takes both
       trip points at every corner and seed, and the model's test of a 5 mV
       trip difference (0.025 LSB on the odd codes).
   * - C2
     - With VIN = 2.2 V every digit is 2 and a positive input offset doubles
       each cycle: +3 LSB ends near 2.8 V on OUT, 2.4 V across a 1.8 V oxide.
       convert at ff with vin = 2.2023 V showed it on the schematic (OUT at
       3.30 V, 2.79 V across the capacitors).
     - Serious
     - An over-range detector and a controller hold in place of the clamp
       (P1, O1 to O4, doc/overrange.md).
     - overrange at tt, ss and ff; ovr_threshold; the controller's Icarus
       test.
   * - F1
     - bias_start ramped the supply over 10 us and clipped its figure at zero,
       so it read 0 us at every corner and never exercised the start-up
       circuit.
     - Moderate
     - A 1 us ramp, a second start from the zero-current state (the core's
       gates held at the rails by .ic), the figure taken from the supply's
       90 % point and not clipped, and a planted start-up fault.
     - bias_start at tt, ss and ff, and the planted fault
       bias_startup_sense_on_vbp.
   * - F2
     - settle read -0.41 LSB at ff, but both steps ended about 0.3 mV below
       their 10 us value whatever their direction, a common drift and not
       settling. G3 later showed that most of that drift was ngspice's
       default gmin, not leakage.
     - Moderate
     - The drift over the last 5 us is printed as its own figure, and the row
       is judged against the drift-corrected final value, with the
       uncorrected error printed beside it.
     - settle at tt, ss and ff on the extracted array.
   * - F3
     - OUT ran open loop from 2.2 V to about 2.48 V in the two clocks between
       the release of rst and the start of F.
     - Moderate
     - The OUT preset has its own signal, pre, released as F begins.
     - The controller's Icarus test (pre in the clock-by-clock schedule);
       convert's out_max_v and capacitor figures.
   * - F4
     - C1a and C1b carried 1.814 to 1.816 V at each DAC switching and up to
       1.84 V at the start of F.
     - Minor
     - The start of F is F3. The rest is charge injection of the DAC
       transmission gate at VRH onto the gate line in the one-clock gap after
       the DAC opens, while the gate line and sd1 both float. It lasts one
       clock and is reported as the transient peak.
     - cap_voltage (end of each phase from F on, 1.85 V) and cap_peak on
       convert, and the same two figures on overrange.
   * - F5
     - comp_offset and the controller's wrapper named the kit by an absolute
       path.
     - Minor
     - Both take the kit from signoff's header.
     - Every bench runs through signoff.
   * - P1
     - A clamp on OUT does not limit the capacitors as planned. Once OUT is
       held at Vc, SUM falls by about half the excess and C2 settles near
       2 Vc - VRH - VSUM, 1.90 V for a clamp at VRH + 50 mV.
     - Serious
     - An over-range detector and a controller hold. The capacitor row is
       judged from phase F on, and the input's absolute limit is VSUM + 1.85 V
       = 2.25 V.
     - overrange_cap_voltage and overrange_cap_peak.
   * - P2
     - No bench would see a limit loading OUT at 2.2 V. 1 nA there takes the
       gain to about 63 dB at ff.
     - Serious
     - The detector sits on OUT in amp_dc, amp_loop and settle, its input
       current at 2.2 V is a row, and settle has a case that ends at 2.2 V.
     - ovr_load (amp_dc), amp_gain, amp_pm, settle.
   * - P3
     - The drawn array's configuration had no locked corners.
     - Serious
     - A locked boucla_capdac.limits.toml with the three corners, and `make
       check` runs every configuration in signoff/.
     - signoff's lock check in CI.
   * - P4
     - CI time came to about 270 CPU-min with every conversion planned.
     - Serious
     - convert_mc cut to 3 seeds at one input, overrange to one run of four
       conversions, cap_ratio to 10 seeds, and reltol = 1e-3 on convert and
       overrange, where the six convert_all inputs gave the same codes in 61 s
       of CPU a conversion against 100 s.
     - The CPU time of the whole CI run, in the README.
   * - P5
     - The planned model fault could not be caught, because the array is
       simulated from its layout.
     - Serious
     - The model fault goes into a schematic block that the model reads.
     - amp_load_typed_ten_times, the amplifier's MIM load typed ten times too
       large, aimed at the project's row dnl_typical (model_dnl at tt, no
       mismatch). By hand at tt it gave a settling share of -0.0088 and a
       largest DNL of 1 LSB.
   * - P6
     - The conversion after an over-range one was held only to the ±12 LSB
       convert limit.
     - Moderate
     - The two mid-scale conversions after the out-of-range ones must agree
       within 1 LSB.
     - overrange_recovery.
   * - P7
     - An unclipped bias_start figure could be negative, and a core that never
       started printed nothing.
     - Moderate
     - The figure is taken from the supply's 90 % point on a 1 us ramp, and a
       core that never starts prints the window's length.
     - bias_start.
   * - P8
     - A crossing kept as a row needs its corner in a CI configuration.
     - Moderate
     - Supply crossings as `at` on a locked corner; the others listed.
     - make crossings and doc/crossings.md.
   * - P9
     - The D(9) term was budgeted at one sigma, where the worst of ten seeds is
       1.8 to 2.6 sigma.
     - Moderate
     - The budget takes 0.10 to 0.15 LSB, and the total stays under 0.5 LSB.
     - model_dnl with 10 seeds at tt, ss and ff, which reads both trip points
       of every seed.
   * - O1
     - The first detector, a dynamic comparator with a skewed pair four times
       boucla_comp's, tripped at 23 to 31 mV above VRH in the loop, where the
       skew alone gave 3 to 4 mV. Its kickback pulled OUT down 55 to 75 mV at
       each strobe while the VRH pin hardly moved. At ff an input of 2.228 V
       passed F, was doubled in A(1), and put 1.856 V across C2.
     - Serious
     - A static two-stage detector with no kickback. Its pair runs in weak
       inversion with a 25/20 width ratio, about 10 mV at tt. ovr_offset
       measures the DC threshold with 30 seeds at every corner, held between 0
       and 20 mV, which leaves 10 mV for the amplifier's offset under 1.85 V.
     - ovr_threshold, overrange.
   * - O2
     - overrange's 2.205 V input does not reach the worst case, an input just
       under the threshold in F that A(1) doubles. An H(8) trip enters the hold
       only in the closing clock.
     - Moderate
     - The worst case is bounded by 1.8 V + 2t + Vos, held by the ovr_threshold
       ceiling with amp_offset reported beside it. The H(8) case leaves C1 and
       C2 at the last residue less VSUM, within the same bound, and
       doc/overrange.md says so.
     - ovr_threshold, amp_offset, and the controller's Icarus test, which trips
       in F, in H(2) to H(5) and in H(8).
   * - O3
     - ovr_offset as planned took 27 to 52 s of CPU a search, 41 to 78 CPU-min
       for 90 runs.
     - Moderate
     - The static detector is measured by two DC sweeps, about 9 s a run.
     - The CPU time of the CI run, in the README.
   * - O4
     - The first detector's kick had not died out when C1 sampled OUT in H,
       71 uV at 2.2 V and 8 uV at 1.6 V, a level-dependent term of about
       0.02 LSB of DNL that nothing modelled.
     - Minor
     - The static detector has no kick.
     - Nothing further is needed.
   * - Z1
     - Auto-zero in unity gain puts OUT at VSUM + Vos, near 0.41 V, where the
       folded cascode's NMOS output cascode is in triode. The auto-zero loop
       had 17.5 to 27.9 dB of gain at 1 kHz, stored 4.3 to 20 mV with nominal
       devices where the amplifier needs under 0.05 mV, and an S and F
       transient gave -18 LSB at tt and -49 LSB at ff at the input.
     - Serious
     - The plan was withdrawn. Cancellation must null the offset with OUT in
       its range, for example with an auxiliary nulling pair on the fold nodes
       while OUT is servoed to VRM, or by a digital offset calibration.
     - Not covered, because no auto-zero was built. convert_mc and the
       over-range margin were met later by re-sizing the amplifier (G1).
   * - Z2
     - The noise frozen on the storage capacitor is set by the amplifier's own
       noise over the unity-gain bandwidth, 120 uV at ff, and reaches the input
       with a weight near 1.5, about 255 uV in all against 230 uV.
     - Serious
     - Any later nulling loop is budgeted from a .noise of that loop, with 2 to
       3 times the storage capacitance or a narrower nulling bandwidth.
     - Not covered, as Z1.
   * - Z3
     - The switch's injection and the coupling of the OUT preset step onto the
       amplifier's input were 5 to 9 times the plan's 0.3 mV: -1.3 to -2.6 mV
       stored, and a further +0.9 to +4.0 mV when OUT steps to VRH.
     - Moderate
     - Injection becomes its own budget line, measured by an S and F
       transient, and the storage switch opens with OUT already in range.
     - Not covered, as Z1.
   * - Z4
     - The auto-zero version of amp_loop turned its level tags into numbers,
       so two levels printed under one name.
     - Minor
     - amp_loop keeps its literal tags. The auto-zero phase was taken out with
       the plan.
     - amp_loop as it stands.
   * - G1
     - The column's offset spanned -11.6 to +20.6 mV over 30 seeds and
       convert_mc failed at ff. The amplifier was sized as if its pair set the
       offset, but at tt the variance split 19 % pair, 29 % sinks and 52 %
       mirror, and the 96/2 pair sits in moderate inversion, not weak.
     - Serious
     - Sinks of 18/12 on a vbn diode of their own (4/12), outside the beta
       multiplier's loop, a mirror of 28/4 and a 192/2 pair; the pair's and
       sinks' comments corrected (doc/attempts/convert_mc_4.md). Digital CDS
       for what is left comes with the next piece of work.
     - amp_offset with 30 seeds at every corner: -4.28 to +2.41 mV. convert_mc
       at ff, three seeds: -9 to -3 LSB against 12. overrange_mc_high and
       overrange_mc_cap_voltage at 2.24 V, three seeds at ff: code 1022 and
       1.8406 V at most (all extracted array, schematic blocks).
       column_offset from model_dnl's 30 runs: -4.95 to +4.30 mV (model).
   * - G2
     - With AVDD up and DVDD at 0, every cross-coupled level shifter settled
       with both halves of its transmission gate on: 66 uA from VRH into VRL
       through one gate line, about 130 uA a column, and VIN, OUT and VRH
       tied together.
     - Serious
     - boucla_power holds hold high while DVDD is absent, from a DVDD sense
       (a diode and a PMOS gated by DVDD, in weak inversion while DVDD is
       present, feeding a small latch with DVDD as its input), and every level
       shifter has an NMOS on its latch node gated by hold, so it reads its
       input as low: every transmission gate open and en disabled. The
       comparators' latches are cleared while powered down.
     - unpowered at tt, ss and ff (AVDD, then the references and VIN at 2.2 V,
       then DVDD with the controller in reset; extracted array): at most
       0.43 uA from VRH and 0.070 uA from VIN over any 100 ns, against
       1 uA, with bare peaks of 2.4 and 1.5 uA. The same
       bench on the shifters without hold drew 132 uA from VRH and 50 uA from
       VIN (tt, schematic, run by hand on a scratch copy). standby: the sense
       adds about 1 nA at ff.
   * - G3
     - settle's drift was mostly ngspice's default gmin, 1e-12 S on each of
       about twenty junctions of the SUM island, about 8 pA. At ff the
       uncorrected error was -0.596 LSB.
     - Serious
     - gmin = 1e-15 on every bench that holds the array (convert, overrange,
       settle, amp_loop, amp_dc, amp_offset, cap_ratio, and the model's step,
       sum_cap and trips decks); each of them converges with it. What leaks at ff, 18.5 pA, is the reverse
       leakage of the units' source and drain junctions to the substrate, half
       on SUM and half on sd1 (doc/failures.md). settle keeps its
       drift-corrected row and prints the uncorrected error beside it.
     - settle at tt, ss and ff (extracted array, schematic amplifier): 0.0021,
       -0.0009 and 0.0036 LSB corrected, and the stretch row
       settle_uncorrected: 0.0036, -0.0018 and -0.217 LSB.
       The model's drift term comes from its step deck at the same gmin.
   * - G4
     - cap_ratio could not fail with the models that signoff uses: their
       oxide-thickness mismatch line is commented out, so the 0.007 % spread
       was threshold mismatch through the C-V slope. With one oxide draw a
       unit, the old array of 5.4 x 3 units gave a worst DNL of 0.37 LSB over
       ten draws in the project's model.
     - Serious
     - The 'tool:' item capacitor-oxide-mismatch in signoff/pending. model_dnl
       draws one relative error a unit, sigma 3.443e-3 / sqrt(W L), seeded by
       the mismatch sample (model/oxide.py), and prints the C1a/C1b and C1/C2
       errors it gives. The array went to 16 units of 5.4 x 6 (C1a = C1b = 4,
       C2 = 8, 1 pF and 2 pF), common centroid between dummies, 17.9 um by
       224.5 um in the 20 um pitch (4019 um2, 1.64 times the old area). Its
       cost, with the re-sized amplifier: phase margin 71.1 deg at ff against
       76.8 before, settle 0.0036 LSB, power 0.160 mW at tt against 0.147
       (extracted array); noise fell to 0.115 mV (schematic).
       The figures before are those of the CI run of fee1cae.
     - dnl and dnl_stretch with the oxide term, 10 seeds at every corner
       (model): 0.168 LSB at worst (ff), 0.116 without it (dnl_no_oxide). The oxide
       draws give -0.079 to +0.079 % on C1a/C1b and -0.060 to +0.054 % on
       C1/C2. The model's tests of the oxide term (tests/test_model.py).
       cap_ratio on the redrawn array's extracted layout, 10 seeds at every
       corner: 0.015 % at most against 0.05 %, with DRC and LVS clean
       (boucla_capdac.toml, SIGNOFF PASS).
   * - G5
     - The comparators' trip points were measured on separate inputs, but in
       the column both share OUT and kick it; on one OUT their difference
       grows by 1.56 mV at tt.
     - Moderate
     - The trips deck (benches/model/trips.sp) drives one OUT from the
       amplifier with both comparators and the detector on it, and searches
       both trip points in one transient, after one strobe that warms the
       latches up.
     - model_dnl (31 runs) and agree (one a corner) read their trip points
       from it (schematic comparators and amplifier, extracted array); agree's
       model codes are within 1 LSB of the transistors' at all eighteen
       inputs (model against extracted array).
   * - V1
     - CDS cancels the column's offset but not the smooth bow of the C-V
       curve: between 2.1 V and 1.8052 V the bow alone differs by about
       4 LSB, so a row on a full swing would fail with a perfect CDS.
     - Serious
     - A zero-swing pair (reset and signal both 1.8052 V) is held to 1 LSB at
       every corner and at three seeds at ff; the same seed runs give
       convert_mc its figure, the signal conversion's error. The full swing
       (2.15 V, then 1.45 V) is reported at tt beside the model's CDS result.
       The controller's result is the reset code less the signal code in 11
       bits of two's complement.
     - cds_zero: 0 LSB at tt, ss and ff; cds_zero_mc: 0
       LSB at three seeds at ff, where convert_mc gives -7 to -2 LSB
       (extracted array). cds_swing 2 LSB on transistors and
       cds_swing_model 2 LSB in the model at tt. The
       controller's Icarus test (both modes, a change of mode, rst_n in either
       conversion of a pair, +1022 and -1022) and the planted fault
       ctrl_cds_signal_less_reset, which it catches.
   * - V2
     - Digital CDS doubles the uncorrelated noise power, so a single
       conversion at 0.185 mV would give 0.26 mV against 0.23 mV.
     - Serious
     - The array and the amplifier were sized once, for DNL with the oxide
       term and for 0.163 mV of single-conversion noise at 70 C: C1 of 1 pF
       and C2 of 2 pF. The noise bench prints the CDS noise: the white parts
       of both conversions in power, and the slow noise through the pair's
       4 sin^2(pi f T) filter.
     - noise at 70 C: 0.114, 0.113 and 0.115 mV at tt, ss and ff, and noise_cds 0.163, 0.162 and 0.165 mV
       against 0.23 mV (schematic blocks, an estimate from .noise and kT/C).
   * - V3
     - Power-down taken by the analog blocks directly would break a
       conversion or a pair in mid-flight, valid would rise after a wake-up
       that had not finished, and with every switch open SUM, OUT and the gate
       lines would float for the whole standby.
     - Serious
     - The controller takes pd only between conversions, or abandons a pair
       with valid low; it opens every switch for a clock, parks the array (SUM
       and sd1 at VSUM, gate lines and OUT at VRL), and one clock later lowers
       the registered en. On the way out it raises en with the array parked
       and waits 40 clocks, then opens every switch for a clock before a
       conversion can start. rst_n parks the array with en low.
     - The controller's Icarus test: pd in every phase of a conversion in both
       modes, between and inside a pair, during a wake-up and while idle, with
       no result ever valid from a broken or abandoned conversion (3857 checks,
       none failed). standby: 0.0024, 0.0023 and 0.0071 uA at tt, ss and ff against 0.5 uA
       (extracted array), and the planted fault bias_vbp_hold_on_core, which it
       catches. The cds runs start powered down: bias_wake 0.56, 0.60 and 0.51 us
       against 1 us, and the first pair after wake-up within 1 LSB (cds_zero).
   * - V4
     - With DVDD absent a power-down pin that is high to power down reads as
       powered up, and while AVDD is below VRH - 0.6 V the p+ diffusions of
       the transmission gates on VRH and VIN, in wells on AVDD, are
       forward-biased.
     - Serious
     - en is high to run, and its shifter reads low while DVDD is absent
       (hold, G2). The datasheet's power-up section: the references and VIN
       come up after AVDD, or with it, never above it, and rst_n is held low
       while DVDD comes up.
     - unpowered, as G2, with the references applied after AVDD; the
       datasheet, section Power-up and supply order.
   * - V5
     - CI time. On two cores as slow as the review's machine the run would
       take about 140 minutes, past CI's 120.
     - Serious
     - The budget is counted in conversions. agree runs once per corner and
       converts its six inputs in turn, with its block decks once; convert_all,
       cap_voltage and cap_peak are figures of it, so convert runs only at tt
       and for the mismatch seeds; the over-range seeds are one conversion
       each; the offset benches search SUM with OUT held instead of a servo.
     - The CI run of 97a29da: 14161 s of CPU against 115.5 s for one extracted
       conversion at tt on the same machine in the same session, 122.7
       conversions. With the CDS and power-down work, see Q1.
   * - Q1
     - The CI budget is counted against the convert bench at tt, which now
       carries the 2 us wake-up, so the unit grew by about 9 % and a run that
       reads 123 such conversions would read 135 against a conversion alone.
     - Serious
     - Both ratios are measured and reported. CPU was taken away where it
       does not change a figure: the model's trips and step decks at reltol
       1e-3 and 1e-4, each checked against the tighter value at ss and ff with
       seeds, and one fine sweep fewer in ovr_offset.
     - The CI run of c02a213: 17073 s of CPU against 178.2 s for the
       convert bench at tt and 158.6 s for its conversion alone (the
       same deck less its reset and wake-up), 95.8 and 107.7
       conversions. The old column's conversion, run beside the new one, took
       125.6 s against 188.9 s, so against it the run would read 136, and on
       two cores of this speed it would take about 142 minutes; that was not
       run (README, CI time).
   * - Q2
     - sig fell on the same edge that opens smp, and a column line that
       follows sig at once was sampled moving: 1.544 V where 1.45 V was meant.
     - Moderate
     - sig stays high through clock 21 of the signal conversion, one clock
       after smp opens.
     - The cds post script checks VIN against the intended level just before
       smp opens, in every cds run; the controller's Icarus test checks sig's
       clocks.
   * - Q3
     - The first DVDD sense drew 117 to 212 nA from AVDD in every state, 43 %
       of the standby limit at ff.
     - Minor
     - The diode-degenerated sense with its DVDD latch (G2).
     - standby at ff: 0.0071 uA in all.
   * - Q4
     - If rst_n is high while DVDD comes up, the controller's registers start
       at random, and a DAC's two switches on one gate line can close together
       until the first clock edge.
     - Minor
     - The datasheet requires rst_n low while DVDD comes up and for at least
       one clock edge after; in reset the array is parked with en low.
     - The datasheet, section Power-up and supply order; unpowered runs with
       the controller in reset.
