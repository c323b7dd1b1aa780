* Boucla DVDD to AVDD level shifter, cross-coupled, with buffered true and complement outputs

.subckt boucla_lvlshift avdd dvdd vss hold in out outb

* input inverter on DVDD
* L = 0.35 rather than 0.15 cuts the DVDD leakage at ff and 70 C from about 50 nA to 5 pA.
xinvn inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp inb in dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled core
* The pull-downs see only DVDD on their gates (1.62 V at ss, 0 C) and must still
* overpower a fully-on pull-up, so they are wide and short and the pull-ups narrow and long.
xpdn nodeb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdp node inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpun nodeb node avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpup node nodeb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* open while DVDD is absent
* hold comes from boucla_power and is high only while DVDD is missing, when in and
* inb are both low and nothing else decides the latch. Pulling node low gives
* out low and outb high, the open switch. With AVDD on its gate, a minimum device
* overpowers xpup several times over and adds the least load to node.
* When DVDD rises with in low, inb turns xpdp on before hold falls, so the latch
* is held the same way throughout and no switch closes.
xhold node hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffers on AVDD
* sized for about 100 fF of switch gates and wire each
xoutn out nodeb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutp out nodeb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutbn outb node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutbp outb node avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends boucla_lvlshift
