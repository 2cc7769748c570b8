# Driver: pad capacitance above 50 fF at the slow corner's calibrated code

The driver's own pad capacitance is 44.6 fF at tt with code 32, but the driver bench at ss with the codes nearest 50 ohm there (pull-up 57, pull-down 53, run of 2026-12-19) gave `pad_cap_ff = 53.2`, over the 50 fF budget. At ss with code 32 it is 45.6 fF. At ff the best codes (15 and 16) give 52.4 fF against 44.1 fF at code 32, with the same number of enabled fins, because a small leg's device sits behind a large resistor and shows its whole gate capacitance at the pad. The excess comes from the legs that calibration turns on.

Almost all of it is transistor capacitance. Driving high, an enabled pull-up leg shows its whole gate-channel capacitance at the pad, about 0.08 fF a fin (7.6 fF for the 96 fins that codes 32 to 57 add). The series resistors do not isolate it, because they are small (44 ohm for the merged base leg) against its reactance at 8 GHz. The legs carry many fins because the device is only 35 to 41 % of each leg's resistance.

This is not fixed yet. The planned fix is to raise the device's share of the larger legs to about 75 % with half the fins, and to build the weight-4 and weight-8 legs from stacked fins so that their share stays close to that of the larger legs and the code stays monotonic over the corners. The trim range must then be checked again from ff to ss, because a larger device share widens the spread to cover.
