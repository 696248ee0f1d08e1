# Supply current margin

The supply current read 191.9 µA at tt against the specification's 200 µA, and 203.1 µA in the worst of the 20 tt mismatch samples (`signoff sim signoff/biquad.toml wakeup --corner tt --samples 20`, extracted, project row idd_mismatch). The two gain stages drew 28.3 µA while node B's loop transconductance stood 21% over its 0.15 µA/mV.

## Cause

The current budget of the plan was never checked against an operating point of the whole macro. At tt and code 12 it splits as follows (operating point of the schematic at tt, code 12).

| Part | Current |
|---|---|
| Four cells, two tails each | 86.3 µA |
| Two CMFB error pairs | 14.2 µA |
| Two gain stages | 28.3 µA |
| Two release detectors | 8.2 µA |
| DAC diode and the vbn, vbp, vbc and itune branches | 44.3 µA |
| Tune replica | 10.7 µA |

The bias and tune blocks draw 55 µA against the 25 µA of the plan, and each gain stage draws 14.2 µA against 9 µA.

## Fix

- Each gain stage's tail is seven fingers of the vbc diode (7/6 I(code)) in place of eight. Loop B's transconductance reads 0.166 µA/mV at tt, 11% over its row. Six fingers would give about 0.144 µA/mV.
- The tune replica runs at half a tail with half of each device (one 3 µm finger of the input device, two 15 µm tail fingers), at the cells' current density, so xs and vtune stay where they were.

The supply current then reads 183.0 µA at tt and 175.2 to 193.4 µA over the 20 samples (`signoff sim signoff/biquad.toml wakeup --corner tt --samples 20`, extracted).

## Attempts not kept

1. The release detector's reference source moved from vss to holdb, so that the detector draws nothing once the release has latched. The supply current read 174.7 µA at tt and 184.5 µA at worst over the 20 samples (extracted). A supply ramp of 5 µs with pd held low then left the clamps open, because a hold node that powers up low cuts its own reference, and the output common mode swung from 0.78 V to 1.19 V before it settled (a transient of the schematic at tt). The first release detector clamps both nodes in the same ramp and holds the common mode within 19 mV. We kept the first detector.
2. The vbp copy and diode at half their width (I(code)/2). The supply current read 169.4 µA at tt, but the slower vbp let the loads lag the tails and the wake-up excursion read 101.7 mV against the 100 mV of row wake_excursion (`signoff sim signoff/biquad.toml wakeup --corner tt --samples 20 --schematic`).

The nominal current stays about 3 µA over the 180 µA aimed at.
