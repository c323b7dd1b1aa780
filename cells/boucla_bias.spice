* Boucla residue amplifier bias: beta multiplier and wide-swing cascode gates

.subckt boucla_bias avdd vss run runb vbp vbpc vbnc vbn

* beta multiplier core
* 3 uA a branch at tt. xp1 and xp2 run gm/ID 6.8 (L=4 table: 0.37 uA/um).
* xn2 is four xn1 widths, and the 57 kohm of res_high_po in its source sets
* the core current.
xp1 vbp vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 core vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1 core core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2 vbp core deg vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1 deg vss vss sky130_fd_pr__res_high_po w=0.69 l=120

* sink bias
* vbn has its own diode at the amplifier sinks' L of 12, so that their 4.5 to 1
* width ratio holds the sink current at every corner (4.6 to 4.7 times the core
* current at tt, ss and ff). Keep it off the core's diode. The sinks' gate
* charge kicks vbn when a fold node swings, and inside the core's loop vbn took
* about 0.4 us to recover, which left 0.3 mV in F after an under-range input.
xp4 vbn vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* Three long PMOS in series pull su up with 0.5 uA. While vbn is low, xs1
* pulls vbp down and the core starts. Once running, xs2 holds su near 5 mV
* and xs1 is off. The string's gates sit on runb, so powering down cuts it.
xs5 su runb sp1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 sp1 runb sp2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 sp2 runb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 su vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 vbp su vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode gate
* xnc1 copies the amplifier's NMOS cascode, a third of its width at 3 uA
* against 8 uA. xnc2 runs in triode and sets nx, the copy of the fold
* nodes, to about 0.7 V, which leaves the sinks 0.35 V above saturation.
xp3 vbnc vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc1 vbnc vbnc nx vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc2 nx vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode gate
* xpc1 copies the amplifier's PMOS cascode, a third of its width, in its own
* well like the original. xpc2 runs in triode and puts about 0.35 V across
* the amplifier's mirror devices.
xn3 vbpc core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc1 vbpc vbpc py py sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2 py vbpc avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down holds
* While run is low every gate line sits at its rail, the zero-current state of
* the core, and su is held low so that xs1 does not fight the vbp hold. Each
* hold only has to beat leakage and a collapsing 3 uA branch, so all are of
* minimum size. On vbn, which is high-impedance, that adds 0.3 fF to the
* sinks' 1 pF.
xhold_vbp vbp run avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_vbpc vbpc run avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_vbn vbn runb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_vbnc vbnc runb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_su su runb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends boucla_bias
