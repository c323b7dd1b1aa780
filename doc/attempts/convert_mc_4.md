# convert_mc, attempt 4: long sinks and a larger mirror

A sensitivity run at tt, with 1 mV on each threshold in turn and OUT held at 1.8 V, showed that the 96/2 pair, in moderate inversion at gm/ID 15.7, gave only 19 % of the amplifier's offset variance. The 6/4 NMOS sinks gave 29 % and the 14/2 PMOS mirror 52 %, each at 0.64 mV of input offset per mV of threshold.

The sinks went to 18/12 and the mirror to 28/4, four times its area at the same W/L, so that its overdrive still fits in the 0.35 V that vbpc leaves across it. The bias diode xn1 went to 4/12, with xn2 at 16/12 and the vbpc branch's xn3 at 4/12, so that the sinks are mirrored from a diode of their own L. They carry 13.8 uA at tt and 4.6 to 4.7 times the core current at tt, ss and ff. The over-range detector's tail and second-stage sink, which also hang on vbn, went to 2.7/12 and still carry about 2 uA. The pair stays at 96/2, because it is now about half of the offset variance.

The figures below come from the schematic blocks with the extracted array, run with `signoff sim` on the netlists of this change (amp_offset with 30 seeds at each corner, convert with its three fixed seeds).

| Figure | tt | ss | ff |
|---|---|---|---|
| amp_offset sigma over 30 seeds (mV) | 2.08 | 2.25 | 1.91 |
| amp_offset largest magnitude (mV) | 4.39 | 4.72 | 4.04 |
| amp_offset of seeds 1, 2 and 3 (mV) | 0.88, -2.55, -2.15 | 0.62, -2.88, -2.27 | 1.16, -2.20, -2.03 |

The sum over the devices' thresholds gives 1.69 mV of sigma at tt (pair 1.23, mirror 1.05, sinks 0.50). The 30 fixed seeds happen to draw large mirror thresholds, which is why they spread more. With the old sizes the same seeds gave 3.88 mV against 2.76 mV from the sum.

`signoff sim signoff/boucla.toml convert --corner ff --samples 3 --at vin=1.8052` gave -2, -11 and -10 LSB for seeds 1 to 3, where the nominal column gives -5 LSB, so convert_mc is met. Seed 2, whose offset comes mostly from the mirror, is 1 LSB inside the limit. A larger array lowers the Cp/C share of the offset in F and should widen that margin a little.
