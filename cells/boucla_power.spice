* Boucla column power control: DVDD sense and the analog enable's level shifter

.subckt boucla_power avdd dvdd vss en run runb hold

* DVDD sense
* lost rises when DVDD is missing. Its pull-up is a diode and a PMOS gated by DVDD
* in series, so with DVDD up the pair shares the 1.0 to 2.0 V between AVDD and DVDD
* and runs in weak inversion (6.5 nA at ff, 70 C, 3.6 V against 1.62 V, and under
* 1 nA at the corners). A second diode would cut that further, but three thresholds
* no longer fit in 3.0 V at ss and 0 C. With DVDD at 0 the pair lifts lost to 2.2 V
* at ss, enough for xnp. Long channels keep the current down.
xdiode sense sense avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsensep lost dvdd sense avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Short, so that it holds lost low against the pair until DVDD falls to 0.5 to 0.8 V.
xsensen lost dvdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DVDD latch
* A level shifter with DVDD as its input and lost as its complement, so neither
* state draws current. The pull-ups are of minimum size. xna must overpower the
* fully-on xpa, which puts the release of hold at 0.94 to 1.23 V of rising DVDD,
* above lost's own trip at 0.53 to 0.82 V of falling DVDD, and the gap is the
* hysteresis. xnp is as wide, because lost reaches only 2.2 V at ss.
xpa absent present avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpp present absent avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna absent dvdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp present lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold buffer
* drives eleven hold gates and about 150 um of wire
xholdn hold present vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp hold present avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* analog enable to AVDD, disabled while DVDD is missing
xshift avdd dvdd vss hold en run runb boucla_lvlshift

.ends boucla_power
