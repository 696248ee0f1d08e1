# Clamps that did not hold at ss_cold

With the release detector in place the outputs still swung by 97 mV during the clamped phase of a wake-up at ss_cold, and 5 of 20 mismatch samples went over the 100 mV of the project row wake_excursion (wakeup bench at ss_cold, extracted core, schematic bias and tune, run for the review of the bias change, R21 in doc/design_review.rst).

## Cause

The transmission gates were standard devices at 0.15 um. At ss, 1.62 V and -20 C the NMOS half has 0.72 V of gate drive with 0.9 V from source to bulk, and the PMOS half 0.9 V against a threshold near 1 V, so neither conducts at 0.9 V. A DC sweep of one clamp in power-down moved the node by 126 mV for 5 uA there, against 9 mV at tt.

## Fix

The gates are nfet_01v8_lvt (4/0.35) and pfet_01v8_lvt (8/0.35), with one lvtn shape over each gate row and its dummies. wake_excursion reads 42.8 mV at ss_cold in the signoff run of .ci/run.
