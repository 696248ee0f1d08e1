# Supply rejection lost through the reference switch

At ss, 1.62 V, -20 C with passives low the worst of 20 mismatch samples read 26.9 dB of supply rejection against the specification's 40 dB, and 11 of 20 samples were under it (`signoff sim` of psrr with 20 samples at that crossing, schematic).

## Cause

The series switch that opens the iref path in power-down (xmsw in nbq_bias, gate on pdb) was 2 um wide. At that corner its gate sits only about 0.9 V above the reference diode, so it saturated at 10 uA. Two current sources then met at the iref pin, the switch and the bench's mirror, and the pin voltage moved by 12 V for each volt on vdd. The reference current followed vdd by 0.5% per 10 mV, and so did every bias. The loads' gate-source voltage moved by 5% of the supply ripple, and the common-mode current this injected on node A grew with frequency as the CMFB loop gain fell. Mismatch turned it into a differential error of 4e-2 at 1 MHz.

## Fix

The switch is 10 um wide in two fingers and stays in triode at every corner. The same 20 samples at that crossing then read 57.8 dB at worst on the schematic. The crossing is kept as the project corner ss_cold_passives_low with the project row psrr_crossing (20 samples, at least 40 dB), which reads 50.3 dB on the extracted netlists in the signoff run of .ci/run.
