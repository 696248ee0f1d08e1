# Power-down leakage of the lag-reset delay

With the delayed lag reset drawn, the power-down current at ff_hot rose from 158 nA to 263 nA on vdd and iref together (row ipd_total, signoff run of signoff/biquad.toml, extracted), still under the specification's 500 nA but well over the plan's 150 nA target.

## Cause

Each clamp's delay adds two inverters of minimum length (0.15 um). Taking device groups out of the schematic one at a time at ff_hot (`signoff sim signoff/biquad.toml pd --schematic --corner ff_hot`) put the whole rise on these four inverters, about 26 nA each. The gate capacitor, the latch and the gain stage leaked nothing that showed.

## Fix

The delay inverters are 0.5 um long. They only square up an RC of about 0.5 us, so their speed does not matter. The schematic then read 158 nA again at ff_hot.
