* boucla_adc: one Boucla column, the analog blocks wired together
.subckt boucla_adc avdd dvdd vss vin vrh vrl vsum smp fb s1o s1s s1v rst pre ahi alo bhi blo
+ strobe comp_hi comp_lo comp_ov
xbias avdd vss vbp vbpc vbnc vbn boucla_bias
xamp avdd vss vsum sum out vbp vbpc vbnc vbn boucla_amp
xladder vrh vrl vrch vrcl vss boucla_ladder
xcomp_hi avdd dvdd vss out vrch strobe comp_hi boucla_comp
xcomp_lo avdd dvdd vss out vrcl strobe comp_lo boucla_comp
xcomp_ov avdd dvdd vss out vrh vbn comp_ov boucla_ovr
xdac avdd dvdd vss vin vrh vrl vsum sum out smp fb s1o s1s s1v rst pre ahi alo bhi blo boucla_capdac

* Wire estimates between blocks
* OUT runs from the amplifier past the array to the three comparators, about 100 um.
cw_out out vss 15f
cw_strobe strobe vss 8f
cw_bias vbp vss 5f
cw_biasc vbpc vss 5f
cw_biasnc vbnc vss 5f
cw_biasn vbn vss 5f
.ends boucla_adc
