# convert_mc, attempt 3: the 96/2 input pair

The input pair went to W = 96, L = 2, four times the area in weak inversion with more gm, which also shrinks what the sinks and the mirror add when referred to the input. amp_offset gave 3.9 mV sigma and 8.9 mV at worst over 30 seeds at tt (schematic amplifier, CI run of f1a69ac). convert_mc at ff gave -7, -17 and -13 LSB for its three seeds (the same run), the best seed inside the limit of 12 and the other two outside.

The pair now adds about 1.2 mV sigma. The PMOS mirror (W = 14, L = 2) and the NMOS sinks (W = 6, L = 4) set most of the rest, and neither can grow much without moving the bias generator or the output swing at 3.0 V. model_dnl's step deck reads the same offset in every seed, and the column_offset row reports the input-referred offset that results. An imager that converts the reset and the signal level of each pixel (digital CDS) removes this offset, but the code on its own stays outside the limit.
