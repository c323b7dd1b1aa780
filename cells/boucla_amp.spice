* Boucla residue amplifier, PMOS-input folded cascode with single-ended output

.subckt boucla_amp avdd vss inp inn out vbp vbpc vbnc vbn

* tail and input pair
* The tail is four times the bias diode xp1 at the same L, 12 uA at tt.
* At 6 uA a side the 192/2 pair is in moderate inversion, gm/ID 17.5. Its
* width is set by offset, not by gm. Its threshold mismatch (12 mV um, 0.6 mV a
* device) is still about 40 % of the amplifier's offset variance, and at 96/2
* the offset sigma would rise from 1.35 to 1.7 mV. The price is 151 fF more on
* SUM than at 96/2 (sum_cap deck at tt: 1.378 against 1.227 pF), which lowers
* the amplify phase's feedback factor C2/(C1 + C2 + C_SUM) by 2.8 %, from
* 0.383 to 0.373. Each well is tied to the tail so that the pair sees no body
* effect at its 0.4 V input.
xtail tail vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xin1 foldp inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58
xin2 foldn inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58

* sinks
* 4.5 widths of the bias diode xn4 at its L, 14 uA each at gm/ID 4.2. Their gm
* is 0.57 of the pair's, so 1 mV on a sink's threshold moves the input offset by
* 0.57 mV. L = 12 gives them the area for 0.45 mV of offset sigma. They are
* still the largest noise source, about 30 % of the amplifier's noise power.
xsink1 foldp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=12 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsink2 foldn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=12 ad=5.22 as=5.22 pd=36.58 ps=36.58

* NMOS cascodes
* 8 uA at gm/ID 13 (L=2 table: 0.37 uA/um, gm/gds near 1000)
xcasn1 mirror vbnc foldp vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
xcasn2 out vbnc foldn vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58

* PMOS mirror
* 8 uA at gm/ID 7.7, 0.58 of the pair's gm. W/L = 7 keeps the overdrive inside
* the 0.35 V that vbpc leaves across them, and L = 4 gives the area for 0.9 mV
* of offset sigma. Their gate capacitance lowers the mirror pole, which costs
* 7 to 9 degrees of phase margin in F against 14/2 devices. vbpc leaves the
* output cascode at least 0.3 V at OUT = 2.2 V on 3.0 V.
xtop1 topp mirror avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
xtop2 topn mirror avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58

* PMOS cascodes
* 8 uA at gm/ID 10.7 (L=2 table: 0.25 uA/um). Each sits in its own well tied
* to its source. With the well on AVDD, the impact-ionisation current that
* leaves through the well at low OUT cut the gain at ss to 51 dB at 1.4 V.
xcasp1 mirror vbpc topp topp sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcasp2 out vbpc topn topn sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* output load
* 0.52 pF of MIM narrows the loop. It halves the rms noise at OUT and lifts
* the phase margin in phase F, where the array adds little load.
xcload out vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends boucla_amp
