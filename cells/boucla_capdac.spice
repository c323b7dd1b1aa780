* boucla_capdac: split MOS-capacitor array with its switches and level shifters
.subckt boucla_capdac avdd dvdd vss hold vin vrh vrl vsum sum out smp fb s1o s1s s1v rst pre ahi alo bhi blo

* Capacitor units, in drawn order from the bottom
* Unit nfet_01v8 W=5.4 L=6, 243 fF at 1.0 V and 254 fF at 1.8 V across (cv bench,
* tt). C1a and C1b take four units each and C2 eight. The oxide-thickness mismatch
* of the kit's reference model, 3.443e-3/sqrt(W L), is 0.060 % for one unit and
* 0.030 % for C1a or C1b, which keeps the worst DNL of ten seeds near 0.2 LSB.
* A unit's channel is 11 kOhm end to end at 1.0 V across (ss, 0 C) and is
* contacted on both sides, so it charges in about 0.25 ns.
* Gate on the signal side, source/drain on SUM, so the channel stays inverted
* with 1.0 to 1.8 V across it.
xdummy_bottom vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_0 sum g2 sum vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1a_0 sd1 ga sd1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1b_0 sd1 gb sd1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_1 sum g2 sum vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1b_1 sd1 gb sd1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_2 sum g2 sum vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_3 sum g2 sum vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1a_1 sd1 ga sd1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1a_2 sd1 ga sd1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_4 sum g2 sum vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_5 sum g2 sum vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1b_2 sd1 gb sd1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_6 sum g2 sum vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1b_3 sd1 gb sd1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc1a_3 sd1 ga sd1 vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xc2_7 sum g2 sum vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38
xdummy_top vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=6 ad=1.566 as=1.566 pd=11.38 ps=11.38

* Switches on SUM and VSUM
* nfet_01v8 at 0.4 V with DVDD on the gate. W=2 gives 0.85 kOhm worst (ss, 1.62 V,
* 0 C), so C1's 2 pF charges through s1s in under 2 ns. At W=0.5 (4.8 kOhm) that
* took 10 ns and left C1 short by 1e-4 of its charge after cap_ratio's 200 ns.
* The channel charge grows with the capacitors, so the injection stays as small in
* volts on SUM as with the smaller array.
* s1s and s1v are the same size so that their injection cancels cycle to cycle.
xs1s sd1 s1s sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1v sd1 s1v vsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_sum sum rst vsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Level shifters for the gate-side transmission gates
xls_smp avdd dvdd vss hold smp smp_n smp_p boucla_lvlshift
xls_fb avdd dvdd vss hold fb fb_n fb_p boucla_lvlshift
xls_s1o avdd dvdd vss hold s1o s1o_n s1o_p boucla_lvlshift
xls_pre avdd dvdd vss hold pre pre_n pre_p boucla_lvlshift
xls_ahi avdd dvdd vss hold ahi ahi_n ahi_p boucla_lvlshift
xls_alo avdd dvdd vss hold alo alo_n alo_p boucla_lvlshift
xls_bhi avdd dvdd vss hold bhi bhi_n bhi_p boucla_lvlshift
xls_blo avdd dvdd vss hold blo blo_n blo_p boucla_lvlshift

* Input sampling, smp
* W=4 L=0.5 halves: 5.7 kOhm worst (1.8 V, ss, 3.0 V, 0 C), 11 ns on C2's 2 pF
* against a 1 us sample phase, and VIN already comes through 2 kOhm.
xsmp_an vin smp_n ga vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmp_ap vin smp_p ga avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmp_bn vin smp_n gb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmp_bp vin smp_p gb avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmp_2n vin smp_n g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsmp_2p vin smp_p g2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Feedback, fb
* In series with C2 inside the amplifier's loop, so it is made wider: W=8 gives
* 2.8 kOhm worst, which with C2 in series with C1 and SUM puts its pole near 45 MHz
* in A, far above the loop's unity-gain frequency of 2.3 to 3.8 MHz there.
xfb_n g2 fb_n out vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_p g2 fb_p out avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* C1 gates to OUT, s1o
* W=5 halves: 4.5 kOhm worst on 1 pF each, about 4.5 ns.
xs1o_an ga s1o_n out vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1o_ap ga s1o_p out avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1o_bn gb s1o_n out vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1o_bp gb s1o_p out avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OUT preset to VRH, pre
* Holds OUT against the amplifier's few uA of output current with tens of mV to spare.
* pre is released as F begins, two clocks after rst, because the amplifier runs open
* loop once SUM is released and would carry OUT far above VRH.
xpre_n out pre_n vrh vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre_p out pre_p vrh avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Split DAC, C1a to ahi/alo and C1b to bhi/blo
* The four gates are the same size, so VRH and VRL see the same load whatever the
* digit. W=4 halves: 5.7 kOhm worst on 1 pF, about 6 ns, against the amplifier's
* closed-loop time constant of 40 to 70 ns in A.
xahi_n ga ahi_n vrh vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xahi_p ga ahi_p vrh avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xalo_n ga alo_n vrl vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xalo_p ga alo_p vrl avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbhi_n gb bhi_n vrh vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbhi_p gb bhi_p vrh avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xblo_n gb blo_n vrl vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xblo_p gb blo_p vrl avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends boucla_capdac
