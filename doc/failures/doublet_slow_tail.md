# Slow tail of the lag doublet

With the lag filter of 1.3 MΩ and 4.8 pF the doublet's zero lay between 94 and 165 kHz, and its common-mode tail (τ of about 1.2 µs) turned into differential settling through mismatch. The wake-up settling of the 20 tt samples read 1.87 to 3.66 µs, 8 of them over the 3.0 µs of the project row wake_settle_mismatch (`signoff sim signoff/biquad.toml wakeup --corner tt --samples 20`, extracted).

## Fix

The lag resistor is 0.33 MΩ (eight segments of the array's 37.5 µm, the other 24 columns of its slot left as dummies on vss). With the sense resistors' 0.65 MΩ the lag pole moves from about 17 to 34 kHz. We kept the 4.8 pF, because the capacitor sets the divider that a coupling from a supply line sees on the lag node, and because the 80 fF kick capacitor is matched to it.

| Figure | Before | After |
|---|---|---|
| wake-up settling, 20 tt samples | 1.87 to 3.66 µs | 1.86 to 2.51 µs |
| loop A's zero over the seven corners | | 201 to 347 kHz |
| loop B's zero as the bench prints it | | 139 to 196 kHz |
| phase margin, codes 0 and 31, seven corners | 69.0° at worst | 70.4° at worst (ff_cold) |

The figures after are from `signoff sim signoff/biquad.toml wakeup --corner tt --samples 20` and `signoff sim signoff/biquad.toml loops` at the seven corners, extracted. Both loops share one CMFB cell and so one zero. Loop B's printed figure is lower because the bench finds the doublet's floor below a tenth of the loop's crossover, and loop B crosses at only 2 to 3 MHz at the trimmed code. At ff_cold its curve gives 139, 246 and 321 kHz with that search ending at a tenth, a fifth and a third of the crossover, against loop A's 329 kHz.

## Lag reset

We tried the reset's delay against the 20 tt samples on the schematic (`signoff sim signoff/biquad.toml wakeup --corner tt --samples 20 --schematic`).

| Delay resistor | Worst of 20 samples | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 0.33 MΩ | 2.33 µs | 1.60 µs | 2.56 µs | 2.18 µs |
| 0.65 MΩ, as drawn | 2.38 µs | 1.93 µs | 2.31 µs | 2.30 µs |
| 1.3 MΩ | 2.90 µs | | | |

A later opening leaves the slow loop more of the common-mode error to remove, and an earlier one lets it wind up on the last of the tail current at ff_cold. The delay stays at 0.65 MΩ.

## Step back from code 31 to 0

The faster doublet integrates more of the fast loop's common-mode dip after a step down, and the output then overshoots by about 2% before it settles. Row code_step_settle_down reads 2.46 µs at ss_hot against 2.5 µs (`signoff sim signoff/biquad.toml codestep` at the seven corners, extracted), with the lag resistor at 1.3 MΩ and eight tail fingers it read 2.16 µs there (schematic). On the schematic at ss_hot a lag resistor of 0.24 MΩ gave 2.40 µs with the zero over the band, 0.49 MΩ gave 2.51 µs, a kick capacitor of 58 or 101 fF gave 2.45 and 2.47 µs, and a mirror of seven fingers at the CMFB diode's current density gave 2.44 µs.
