* Boucla column power control: DVDD sense and the analog enable's level shifter

.subckt boucla_power avdd dvdd vss en run runb hold

* DVDD sense
* lost rises to AVDD when DVDD is missing. With DVDD up the NMOS holds it low
* against the long PMOS, whose gate then sits only AVDD - DVDD below its source.
xsensep lost dvdd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsensen lost dvdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold buffer
xkeepn lostb lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeepp lostb lost avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdn hold lostb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp hold lostb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* analog enable to AVDD, disabled while DVDD is missing
xshift avdd dvdd vss hold en run runb boucla_lvlshift

.ends boucla_power
