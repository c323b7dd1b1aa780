* Boucla over-range detector: OUT against VRH with a built-in offset, static

.subckt boucla_ovr avdd dvdd vss run runb inp inn vbn out

* tail
* vbn is the amplifier's sink bias. W=2.7 at the bias diode's L of 12, against
* its W=4 and 3 uA, gives about 2 uA.
xtail tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.7 l=12 ad=0.783 as=0.783 pd=5.98 ps=5.98

* input pair
* 1 uA a side on W = 20 and 25, L = 2, keeps the pair in weak inversion, where
* the width ratio sets the offset as n kT/q ln(25/20). n is near 1.8 for these
* devices (ovr_offset gave 8.8 mV with 24/20 and 16.1 mV with 28/20 at tt), so
* OUT must stand about 10 mV above VRH before the detector trips. The threshold
* has to stay between 0 and 20 mV at every corner and seed, and the pair's area
* keeps its own mismatch near 1.7 mV sigma.
xinp first inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn mirror inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58

* mirror load
* Long and narrow, so its gm is a quarter of the pair's and its mismatch
* counts for little at the input.
xload_diode mirror mirror avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload first mirror avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
* Twice the mirror device against a 2 uA sink, so it balances at the mirror's
* own gate voltage and adds no systematic offset.
xgain second first avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink second vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.7 l=12 ad=0.783 as=0.783 pd=5.98 ps=5.98

* power-down holds
* With vbn at VSS the detector carries no current, and first and second would
* float. first is held at AVDD so that xgain is off, and second at VSS, which
* reads as not over range and keeps the DVDD gates below from floating. Both
* are of minimum size, about 0.3 fF on nodes of tens of fF.
xhold_first first run avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_second second runb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* down-shifter on DVDD
* thick oxide, because its gate swings to AVDD
xdownn low second vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdownp low second dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
xoutn out low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp out low dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends boucla_ovr
