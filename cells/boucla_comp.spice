* Boucla double-tail dynamic comparator with a DVDD output latch

.subckt boucla_comp avdd dvdd vss hold runb inp inn strobe out

* strobe to AVDD
xshift avdd dvdd vss hold strobe clk clkb boucla_lvlshift

* first stage
* The pair carries about 6 uA a side while fn and fp fall, with its sources near 0.62 V
* at a 1.9 V input: ID/W = 2 uA/um on L = 2, gm/ID = 7 (nfet_g5v0d10v5, L = 2 table),
* which gives the first stage a gain near 9 before the switches below let go.
* W = 3 L = 2 keeps the pair's own offset near 4.7 mV sigma (AVT 8.2 mV um a device).
xinp fn inp source vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn fp inn source vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The tail is a switch below an always-on long device. The long device sets the current,
* so fn and fp take about 3 ns to fall and the latch tail is on well before they do.
* Kept off the switch, it also keeps the strobe edge away from the pair's sources.
xlimit source avdd tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtail tail clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* minimum width, because the strobe edge couples through them and lifts fn and fp above AVDD
xprechargen fn clk avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprechargep fp clk avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch
* Referred through the first-stage gain, the latch and its switches add about 2.5 mV sigma.
xlatchtail latchtail clkb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpp outp outn latchtail avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpn outn outp latchtail avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchnp outp outn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchnn outn outp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitchp outp fn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitchn outn fp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* down-shifters on DVDD
* thick oxide, because their gates swing to AVDD
xdownpn setb outp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdownpp setb outp dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownnn resetb outn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdownnp resetb outn dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch
* While the strobe is low both latch outputs are low, setb and resetb are high, and the
* NAND pair holds the last decision past the controller's edge until the next strobe.
* L = 0.35 cuts the leakage of the core devices at ff and 70 C.
xset1n q setb setmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset2n setmid qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset1p q setb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset2p q qb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset1n qb resetb resetmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset2n resetmid q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset1p qb resetb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset2p qb q dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cleared while powered down
* With the strobe held low the NAND pair has two stable states, and once the column
* is powered down nothing would pick one. Pulling q low gives out low. Thick oxide,
* because runb swings to AVDD, and of minimum size, because it only has to win
* against leakage: while running it is off.
xclear q runb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
xoutn out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp out qb dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends boucla_comp
