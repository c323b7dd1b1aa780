* Boucla residue amplifier, PMOS-input folded cascode with single-ended output

.subckt boucla_amp avdd vss inp inn out vbp vbpc vbnc vbn

* tail and input pair
* The tail is four times the bias diode xp1 at the same L, 12 uA at tt.
* The pair sets most of the input offset, which goes straight into the code. At
* 12 mV um for this PMOS, W = 96 and L = 2 give 1.2 mV sigma for the pair, and
* at 6 uA each it sits in weak inversion with more gm than the 24/1 pair had,
* which also shrinks what the sinks and the mirror add. Each well is tied to
* the tail so that the pair sees no body effect at its 0.4 V input.
xtail tail vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xin1 foldp inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xin2 foldn inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58

* sinks
* Four widths of the bias diode xn1, 14 uA each. gm/ID 4.4 (L=4 table: 2.3 uA/um,
* 0.42 V overdrive) keeps their gm, and so their noise, well below the pair's.
xsink1 foldp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink2 foldn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS cascodes
* 8 uA at gm/ID 13 (L=2 table: 0.37 uA/um, gm/gds near 1000)
xcasn1 mirror vbnc foldp vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
xcasn2 out vbnc foldn vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58

* PMOS mirror
* 8 uA at gm/ID 7.6 (L=2 table: 0.57 uA/um). vbpc gives them about 0.35 V,
* which leaves the output cascode at least 0.3 V at OUT = 2.2 V on 3.0 V.
xtop1 topp mirror avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xtop2 topn mirror avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* PMOS cascodes
* 8 uA at gm/ID 10.7 (L=2 table: 0.25 uA/um). Each sits in its own well tied
* to its source. With the well on AVDD, the impact-ionisation current that
* leaves through the well at low OUT cut the gain at ss to 51 dB at 1.4 V.
xcasp1 mirror vbpc topp topp sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcasp2 out vbpc topn topn sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* output load
* 0.52 pF of MIM narrows the loop. It halves the rms noise at OUT and lifts
* the phase margin in phase F, where the array adds little load, from 67 to
* 80 degrees at tt.
xcload out vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends boucla_amp
