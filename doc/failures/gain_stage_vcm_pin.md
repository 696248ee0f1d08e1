# Gain stage driven by the vcm pin while clamped

With the first cut of the CMFB gain stage, its lag capacitor returned to vss and nothing reset, the output common mode rose by 108 mV while the clamps still held the nodes (`signoff sim signoff/biquad.toml wakeup --corner tt --schematic`, the project row wake_excursion missed at 100 mV).

## Cause

While the nodes are clamped the loads' lead current flows through the clamps into the vcm pin, and the bench's 1 kOhm source lifts the pin by up to 30 mV. The gain stage compares its lagged sense node with the vcm pin itself. Its lagged input could not follow the pin, so it saw the pin rise as a low common mode, drove the loads harder and pushed still more current into the pin.

A capacitor returned to vss also stored the pin's dip at the end of the clamped phase. At ss_cold the gain stage then started from 24 mV of false error and lifted the common mode by 83 mV after release, and the differential output took 3.9 us to settle.

## Fix

- The lag capacitor is returned to vcm, so a step of the pin reaches both inputs of the gain stage at once.
- Each clamp shorts its CMFB's lag capacitor (a small lvt transmission gate) while the node is clamped, so the gain stage starts from zero at release.

The excursion then read 36.8 mV at tt and the settling 1.87 to 2.74 us over the seven corners (the same bench on the schematic).
