* boucla_adc: one Boucla column, the analog blocks wired together
.subckt boucla_adc avdd dvdd vss vin vrh vrl vsum en smp fb s1o s1s s1v rst pre ahi alo bhi blo
+ strobe comp_hi comp_lo comp_ov
xpower avdd dvdd vss en run runb hold boucla_power
xbias avdd vss run runb vbp vbpc vbnc vbn boucla_bias
xamp avdd vss vsum sum out vbp vbpc vbnc vbn boucla_amp
xladder vrh vrl vrch vrcl avdd vss runb boucla_ladder
xcomp_hi avdd dvdd vss hold runb out vrch strobe comp_hi boucla_comp
xcomp_lo avdd dvdd vss hold runb out vrcl strobe comp_lo boucla_comp
xcomp_ov avdd dvdd vss run runb out vrh vbn comp_ov boucla_ovr
xdac avdd dvdd vss hold vin vrh vrl vsum sum out smp fb s1o s1s s1v rst pre ahi alo bhi blo boucla_capdac

* Wire estimates between blocks
* OUT runs from the amplifier past the array to the three comparators, about 100 um.
* run and runb reach the bias generator, the ladder and the detector, and hold the
* eleven level shifters of the array and the comparators, about 150 um each.
cw_out out vss 15f
cw_strobe strobe vss 8f
cw_bias vbp vss 5f
cw_biasc vbpc vss 5f
cw_biasnc vbnc vss 5f
cw_biasn vbn vss 5f
cw_run run vss 15f
cw_runb runb vss 15f
cw_hold hold vss 15f
.ends boucla_adc
