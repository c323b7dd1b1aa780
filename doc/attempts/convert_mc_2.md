# convert_mc, attempt 2: auto-zero of the amplifier in unity gain

Input offset storage was drawn up: 4 pF between SUM and the amplifier's input, with a switch from OUT closing the amplifier in unity gain during S, so that the offset would be stored and cancelled in every later phase. A fresh review (doc/design_review.rst, Z1 to Z4) ran 15 short transients, operating points and .noise runs on it, and it was built as far as amp_loop.

In unity gain OUT sits at VSUM + Vos, near 0.41 V, where the folded cascode's NMOS output cascode is in triode. The auto-zero loop had 17.5 to 27.9 dB of gain at 1 kHz and stored 4.3 to 20 mV with nominal devices, an offset taken at the wrong operating point, not at the 1.4 to 2.2 V where the column works. It was withdrawn before a conversion ran. A level shift of about 1.4 V in the auto-zero path would mend the operating point, but a resistive shift puts a pole in the loop that leaves no phase margin.
