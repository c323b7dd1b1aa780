# convert_mc, attempt 4: long sinks, a larger mirror and a wider pair

A sensitivity run at tt, with 1 mV on each threshold in turn and OUT held at 1.8 V, showed that the 96/2 pair, in moderate inversion at gm/ID 15.7, gave only 19 % of the amplifier's offset variance. The 6/4 NMOS sinks gave 29 % and the 14/2 PMOS mirror 52 %, each at 0.64 mV of input offset per mV of threshold.

The sinks went to 18/12 and the mirror to 28/4, four times its area at the same W/L, so that its overdrive still fits in the 0.35 V that vbpc leaves across it. The sinks take vbn from a diode of their own at L = 12 (xn4, 4/12, fed by xp4), outside the beta multiplier's loop, and carry 14.2 uA at tt and 4.6 to 4.7 times the core current at tt, ss and ff. The over-range detector's tail and second-stage sink, also on vbn, went to 2.7/12 and still carry about 2 uA. With these sizes the pair was half of the variance, and seed 1 at ff, whose offset comes mostly from the pair, converted 1.8052 V at -12 LSB. The pair then went to 192/2.

Summed over the devices' thresholds, the amplifier's offset sigma at tt is 1.35 mV: 0.87 from the pair, 0.93 from the mirror and 0.45 from the sinks. The figures below come from the schematic blocks with the extracted array, run with `signoff sim` on the netlists of this change (amp_offset with 30 seeds at each corner, convert with its three fixed seeds at ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| amp_offset sigma over 30 seeds (mV) | 1.49 | 1.58 | 1.38 |
| amp_offset largest magnitude (mV) | 4.10 | 4.28 | 3.91 |
| amp_offset of seeds 1, 2 and 3 (mV) | -1.79, 0.99, -1.24 | -1.79, 1.11, -1.39 | -1.79, 0.84, -1.08 |

`signoff sim signoff/boucla.toml convert --corner ff --samples 3 --at vin=1.8052` gave -10, -2 and -8 LSB for seeds 1 to 3, where the nominal column gives -5 LSB, so convert_mc is met with 2 LSB to spare. Each mV of amplifier offset moves this code by about 3 LSB.

A seed does not keep its draw when the netlist changes. ngspice draws the mismatch of every device in the order of the netlist, so a device added to boucla_bias, which comes before boucla_amp, gives every later device a new draw. The same three seeds gave -2, -11 and -10 LSB with the core's own diode on vbn, and -12, -2 and -8 LSB once the sink diode was added, both with the 96/2 pair.
