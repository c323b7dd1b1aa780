# convert_mc, attempt 1: the 24/1 input pair

The first residue amplifier had a PMOS input pair of W = 24, L = 1. amp_offset gave 5.0 mV sigma and 11.5 mV at worst over 30 seeds at tt (schematic amplifier). convert at 1.8052 V with three mismatch seeds at tt gave +9, -17 and -19 LSB against the limit of 12, where the nominal column gives -5 LSB (make demo, schematic amplifier, extracted array, as recorded in doc/failures.md).

The amplifier's offset reaches the input about twice. SUM sits at VSUM + Vos in F and in every amplify phase, while C1 is sampled against VSUM in every hold phase, so F adds Vos (1 + Cp/C) and each later amplify phase adds Vos to its residue. A 12 LSB limit on the code therefore needs about 4.5 mV of amplifier offset at the worst of three seeds, under 2.5 mV sigma.
