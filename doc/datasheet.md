# nunatak-biquad datasheet

nunatak-biquad is the channel-select filter of a zero-IF Bluetooth Low Energy receiver on SKY130 at 1.8 V. It is a fully differential Gm-C biquad with a second-order Chebyshev lowpass response, 0.5 dB of ripple and a cutoff of 1 MHz, taken 3 dB under the passband peak. A 5-bit current DAC trims the cutoff over process and temperature, and a power-down pin puts the macro to sleep between radio slots. It wakes settled within 2.5 µs at every corner, and within 3.7 µs in the worst of 20 mismatch samples at tt.

The macro has no logic. The trim code and power-down are pins driven by the SoC, so there is no RTL, logic bench or digital flow to go with it.

Every figure below names its source. "Extracted" figures are transistor simulations of nbq_core, nbq_bias and nbq_tune from the capacitance extraction of their layouts, joined by the nbq_top schematic. "Model" figures come from the Python model in nunatak/model.py, fed by block benches on the same extracted netlists. Unless a section says otherwise, the figures come from the `signoff run` of signoff/biquad.toml and signoff/core.toml that the README names.

## Block diagram

```
              +----------------------------- nbq_core -----------------------------+
 inp, inn --->|  Gm1 ---> node A (CA) ---> Gm3 ---> node B (CB) ---+---------------|---> outp, outn
              |            ^   |  ^                                 |               |
              |            |   +--+ Gm2 (damping)                   |               |
              |            +------------------ Gm4 <----------------+               |
              |       CMFB A, clamp A on node A     CMFB B, clamp B on node B       |
              +--------------------------------------------------------------------+
                     ^ vbn, vbp, vbc, pdb                ^ vtune
 iref, code4..0, pd -+-> nbq_bias (reference, DAC) --> nbq_tune (replica, vtune)
```

The four transconductors are one cell, an nfet_01v8_lvt pair with triode degeneration between its sources and pfet_01v8 loads. The DAC sets every tail current, and the replica in nbq_tune sets the degeneration gate, so Gm follows the code while Q holds. Each node pair has its own common-mode feedback, which senses through res_high_po resistors and steers a third of each load. A gain stage beside its error pair gives each loop about five times its gain at DC and none near its crossover. In power-down the mirrors are cut and both node pairs are clamped to vcm. The clamps let go once the tails carry their current, and stay open until pd rises again.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 V |
| outp, outn | output | differential output, common mode held at vcm |
| vcm | input | common-mode reference, 0.9 V |
| iref | input | reference current, 10 µA into the macro, cut in power-down. It must be present before pd falls |
| code4 … code0 | input | cutoff trim, code4 is the MSB, CMOS levels |
| pd | input | power-down, high to sleep, CMOS level |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | −20 °C to 85 °C |
| Input and output common mode | 0.9 V from the vcm pin |
| Reference current | 10 µA from a PMOS mirror |
| Source | 5 kΩ per side |
| Load | 1 pF per output to ground |
| Signal | 150 mV peak differential for HD3 under −40 dBc |

All figures are taken in this bench (nunatak/bench.py), with the input, vcm, code and pd pins driven through resistors and 1 ns edges.

## Performance summary

| Parameter | Specification | Worst over the corners | Corner | Source |
|---|---|---|---|---|
| Cutoff f3db after trim | 0.95 to 1.05 MHz | 0.990 to 1.014 MHz | ss_cold, ss_cold_passives_low | extracted |
| Passband ripple | 0.2 to 0.8 dB | 0.414 to 0.546 dB | ff_hot_low_supply, ss_cold | extracted |
| Deviation from the prototype to 2 MHz | ≤ 0.5 dB at tt, ≤ 1 dB | 0.074 dB at tt, 0.300 dB | ss_cold_passives_low | extracted |
| Supply rejection, DC to 1 MHz, 20 mismatch samples | ≥ 40 dB | 47.7 dB | tt | extracted |
| Supply rejection at 1 MHz (stretch) | ≥ 50 dB | 49.6 dB, missed in 1 of 20 samples | tt | extracted |
| HD3, 150 mV peak differential at 200 kHz | ≤ −40 dBc | −52.8 dBc | ff_cold | extracted |
| Wake-up settling, 1% of final | ≤ 5 µs | 2.46 µs | ss_cold_passives_low | extracted |
| Wake-up common-mode error | ≤ 10 mV | 1.68 mV, 4.17 mV worst of 20 samples at tt | ff_hot | extracted |
| Supply current | ≤ 200 µA at tt | 191.9 µA | tt | extracted |
| Power-down current | ≤ 500 nA at ff, 1.98 V, 85 °C | 158 nA | ff_hot | extracted |
| CM loop phase margin, codes 0 and 31 | ≥ 55° | 69.0° | ff_cold | extracted |
| Input noise, 10 kHz to 1 MHz (stretch) | ≤ 250 µVrms | 265 µVrms, missed | ff_hot_low_supply | extracted |
| Model cutoff against the transistors' | ≤ 3% | 0.48% | ff_hot_low_supply | model and extracted |

ff_hot_low_supply (ff, 1.62 V, 85 °C, passives low) and ss_cold_passives_low (ss, 1.62 V, −20 °C, passives low) are crossings of the specification's ranges that sign-off keeps as corners beside its five.

## Results over the corners

<!-- corner tables: scripts/corner_table.py -->

Transistors, extracted layout, at the code that each bench's trim picks:

| Corner | Code | f3db (MHz) | Ripple (dB) | Deviation (dB) | HD3 (dBc) | Supply (µA) | Noise (µVrms) |
|---|---|---|---|---|---|---|---|
| tt | 12 | 0.996 | 0.506 | 0.074 | -64.7 | 192 | 225 |
| ss_cold | 12 | 0.990 | 0.546 | 0.202 | -57.1 | 185 | 194 |
| ss_hot | 26 | 1.006 | 0.477 | 0.126 | -68.7 | 309 | 255 |
| ff_cold | 4 | 0.999 | 0.467 | 0.054 | -52.8 | 123 | 195 |
| ff_hot | 12 | 0.995 | 0.450 | 0.109 | -83.4 | 198 | 262 |
| ff_hot_low_supply | 13 | 0.997 | 0.414 | 0.145 | -78.1 | 201 | 265 |
| ss_cold_passives_low | 6 | 1.014 | 0.437 | 0.300 | -54.6 | 135 | 201 |

Wake-up and common-mode loops, transistors, extracted layout:

| Corner | Clamp release (µs) | Settling (µs) | CM error (mV) | CM excursion (mV) | Loop A margin, code 0 (°) | Loop A margin, code 31 (°) | Loop B margin, code 0 (°) | Loop B margin, code 31 (°) | Loop A crossover, code 31 (MHz) | Loop B transconductance (µA/mV) | Loop B zero (kHz) | Code step 0 to 31 (µs) | Code step 31 to 0 (µs) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.79 | 1.97 | 0.87 | 32.3 | 72.6 | 72.7 | 84.9 | 84.9 | 14.2 | 0.182 | 113 | 0.53 | 1.17 |
| ss_cold | 0.81 | 2.32 | 0.34 | 39.9 | 75.5 | 77.7 | 85.9 | 86.4 | 12.8 | 0.188 | 97 | 0.43 | 1.11 |
| ss_hot | 0.56 | 1.64 | 0.69 | 53.5 | 75.1 | 77.8 | 85.8 | 86.4 | 11.1 | 0.238 | 94 | 0.60 | 1.42 |
| ff_cold | 1.13 | 2.45 | 1.37 | 26.7 | 70.4 | 69.0 | 84.1 | 83.9 | 17.2 | 0.136 | 121 | 0.46 | 1.46 |
| ff_hot | 0.78 | 2.04 | 1.68 | 31.6 | 70.4 | 70.0 | 84.0 | 84.1 | 14.4 | 0.168 | 129 | 0.58 | 2.02 |
| ff_hot_low_supply | 0.76 | 1.86 | 0.10 | 32.8 | 72.2 | 72.5 | 84.5 | 85.1 | 13.5 | 0.166 | 129 | 0.53 | 1.20 |
| ss_cold_passives_low | 1.06 | 2.46 | 0.30 | 34.8 | 72.3 | 75.2 | 84.1 | 85.0 | 14.0 | 0.143 | 129 | 0.42 | 1.04 |

Model against transistors at the code of the model bench:

| Corner | Code | f3db, transistors (MHz) | f3db, model (MHz) | Distance (%) | Ripple, model (dB) | HD3, model (dBc) | HD3, transistors (dBc) | Noise, model (µVrms) | Noise, transistors (µVrms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 0.9959 | 1.0002 | 0.44 | 0.505 | -64.1 | -64.7 | 225 | 225 |
| ss_cold | 12 | 0.9904 | 0.9943 | 0.40 | 0.545 | -56.7 | -57.1 | 194 | 194 |
| ss_hot | 26 | 1.0056 | 1.0095 | 0.39 | 0.477 | -70.5 | -68.7 | 255 | 255 |
| ff_cold | 4 | 0.9990 | 1.0038 | 0.48 | 0.465 | -52.7 | -52.8 | 195 | 195 |
| ff_hot | 12 | 0.9949 | 0.9996 | 0.48 | 0.448 | -87.4 | -83.4 | 262 | 262 |
| ff_hot_low_supply | 13 | 0.9971 | 1.0019 | 0.48 | 0.412 | -79.5 | -78.1 | 265 | 265 |
| ss_cold_passives_low | 6 | 1.0135 | 1.0183 | 0.47 | 0.434 | -54.4 | -54.6 | 201 | 201 |

<!-- end of corner tables -->

## Frequency response

![response](records/response.png)

The response after trim at the five corners lies within 0.21 dB of the ideal prototype up to 2 MHz (`make record-response`, extracted, doc/records/response.csv).

## Trim

The cutoff rises with the code. The DAC gives the tails I(code) = (10 + code) × 0.5 µA per unit at the 10 µA reference, so the tail current grows fourfold from code 0 to code 31. The cutoff grows only 2.3 times over the same range (0.62 to 1.41 MHz at tt), roughly as the current to the power 0.58. One step moves the cutoff by 6.0% at code 0 and 1.4% at code 31, 2.7% on average.

| Corner | Code picked | Cutoff at codes 0 and 31 (MHz) | Step at the picked code | Model's distance from the transistors, worst code |
|---|---|---|---|---|
| tt | 12 | 0.625, 1.412 | 2.6% | 0.45% |
| ss_cold | 12 | 0.619, 1.412 | 2.6% | 0.41% |
| ss_hot | 26 | 0.479, 1.084 | 1.6% | 0.40% |
| ff_cold | 4 | 0.815, 1.845 | 4.2% | 0.50% |
| ff_hot | 12 | 0.627, 1.405 | 2.5% | 0.49% |

The cutoffs are the transistors' at each of the 32 codes (`make record-code-map`, extracted, doc/records/code_map.csv and code_map_summary.csv). The trim leaves at most half a step of error, 2.1% at ff_cold, inside the specification's 5%. The range covers every corner. At ss_hot the trim picks code 26, with five codes above it, and code 31 reaches 1.084 MHz there, 8.4% over the target. At ff_cold it picks code 4, with four codes below it, and code 0 gives 0.815 MHz there.

![code map](records/code_map.png)

A user of the macro trims it once per part, at its supply and temperature of use or at a calibration point:

1. Release power-down and apply a tone near 1 MHz through the filter, or use the receiver's own calibration path.
2. Find the code whose cutoff lies nearest 1 MHz by bisection over the 32 codes, as the benches do (`trim` in nunatak/bench.py). The cutoff rises with the code, so the benches take seven measurements, codes 0 and 31 and five halvings.
3. Keep the code in the SoC's register and drive the code pins from it.

The trim corrects process and temperature together. At a fixed code the cutoff falls by about 0.25% per °C, from 0.990 MHz at ss_cold to 0.762 MHz at ss_hot with code 12 and from 0.999 MHz to 0.767 MHz between ff_cold and ff_hot with code 4 (code map record). With half a step of trim error, a part therefore stays within 5% for about ±10 °C around the temperature at which it was trimmed, and the SoC must trim again when the temperature moves further. A code change in operation leaves the clamps open and settles within 0.6 µs for a step from 0 to 31 and within 2.1 µs for the step back (section Common-mode loops), so the SoC can retrim between receive slots without power-down.

## Supply current

The supply current rises with the code, from about 84 to 91 µA at code 0 to about 341 to 366 µA at code 31 over the five corners, since the DAC sets every tail and the CMFB, gain-stage and tune currents with it. The specification holds it to 200 µA at tt, where the trim picks code 12 and the macro draws 191.9 µA (row idd, extracted), 30.9 µA more than before the common-mode gain stages. Where the cells are slow the trim picks a high code, and the current follows. ss_hot picks code 26 and draws 309.5 µA, over the 200 µA that holds at tt. A system budget must allow for the 310 µA of ss_hot.

| Corner | Code picked | Supply current (µA) |
|---|---|---|
| tt | 12 | 191.9 |
| ss_cold | 12 | 184.6 |
| ss_hot | 26 | 309.5 |
| ff_cold | 4 | 123.5 |
| ff_hot | 12 | 198.2 |

The currents come from the operating point of the model bench at each code (`make record-code-map`, extracted, doc/records/supply_current.csv). They agree with the wake-up bench's settled current after release, which is the figure of row idd.

![supply current](records/supply_current.png)

## Power-down and wake-up

In power-down the macro draws 158 nA from vdd and 0.9 nA from the reference pin at ff, 1.98 V and 85 °C (row ipd_total, 159 nA, extracted). The reference current must be present before pd falls. After pd falls, the outputs stay clamped to vcm until a copy of the tail current beats a reference from vbc. The clamps let go 0.56 µs (ss_hot) to 1.13 µs (ff_cold) after the release, when Gm1's tail carries 90.7% to 94.5% of its settled current, and the differential output is within 1% of its final value 1.64 µs to 2.46 µs after it. The corner table above gives each corner's figures. The release then latches until pd rises, so a code step in operation leaves the clamps open.

![wake-up](records/wakeup.png)

The wake-up bench trims with no input, then holds 100 mV differential at the input and releases pd at 1 µs. The plot shows the corner that settles last (extracted, `make record-wakeup`). The common mode swings by up to 53.5 mV (ss_hot) while the loops take over and is within 1.7 mV of 0.9 V from the 5 µs mark on at every corner. With mismatch the settling spreads from 1.87 to 3.66 µs over the 20 samples at tt, because a sample's common-mode correction takes the slow path of the loops and moves Gm4's degeneration as it goes.

If pd falls before the reference current arrives, the leakage of the reference source can bring the bias up far enough for the release to latch, and the clamps are then open when the reference comes. This order of the pins is outside the conditions above.

## Common-mode loops

Each CMFB has a diode-loaded error pair, which alone sets the loop's crossover, and a gain stage beside it. The gain stage is a pair with a mirror load whose output joins the CMFB's diode. It sees the sense node through a lag filter of 1.3 MΩ and 4.8 pF returned to vcm, so it adds gain at DC and none above the doublet's zero. Its tail is 4/3 I(code) and follows vbc through 0.65 MΩ, which wakes it slowly enough for its mirror. An 80 fF MIM from the tail's gate to the lag node returns the charge that a code step puts on the lag node through the pair's gate capacitance. Each clamp shorts its CMFB's lag capacitor while the node is clamped and for about 0.5 µs after the release, so the gain stage starts once the tails have settled.

The loops bench breaks each CM loop at its ctl and cfb ports with a Tian probe, at codes 0 and 31, the ends of the trim range. The margins of both loops at both codes are in the second corner table above. The lowest is 69.0° (loop A at code 31, ff_cold), against the specification's 55°. At the trimmed code the bench also puts a common-mode test current into each node pair and prints the current that the loop returns per mV of common-mode error, and the doublet's zero. Node B's loop, the weaker, returns 0.182 µA/mV at tt (project row loop_gm, at least 0.15 µA/mV) and 0.136 to 0.238 µA/mV over the corners, and the zeros lie between 94 and 165 kHz.

The code-step bench holds 100 mV at the input with pd low and steps the code from 0 to 31, back to 0, to the trimmed code and then one code either side of it. The clamp gates stay within 0.0044% of vdd (project row code_step_clamp, 25%). The output settles within 1% 0.42 to 0.60 µs after the step up (project row code_step_settle, 1.5 µs) and 1.04 to 2.02 µs after the step back to 0, where vbn discharges slowly. A step of one code moves the output by less than 1%.

## Linearity

The worst HD3 at the specification's 150 mV peak differential and 200 kHz is −52.8 dBc at ff_cold, 12.8 dB inside the −40 dBc limit (row hd3, extracted). ff_cold picks the lowest code, where the tails carry least and the signal takes the largest share of them. The model puts ff_cold at −40 dBc for about 258 mV. Its IM3, two tones at 200 and 250 kHz of 150 mV each, is −45.4 dBc at ff_cold and −54.2 dBc at tt (model bench, signoff run).

Each cell's third-order term first expands and then compresses with amplitude, so HD3 has a notch between 80 mV and 150 mV whose place depends on the corner. Below it HD3 stays near −70 to −80 dBc. The model follows the transistors through this, at 21 of 25 points within 1 dB (`make record-distortion`, hd3 bench at 25, 50, 100, 150 and 300 mV, doc/records/distortion_summary.csv). The misses lie at the notch, where the cells' static transfer nearly cancels and other terms set the distortion: 3.9 dB at ff_hot and 150 mV (model −87.4 dBc, transistors −83.4 dBc), 2.1 dB at tt and 100 mV, and 1.8 dB and 2.8 dB at ss_hot at 150 mV and 300 mV. The model's HD3 is not to be trusted within the notch.

![distortion](records/distortion.png)

## Supply rejection

The supply rejection is the 10 kHz signal gain over the gain from vdd to the differential output. A matched filter has almost none of that gain, so the figure is set by mismatch. Over 20 fixed-seed samples at tt the worst is 47.7 dB and the median 55.5 dB from DC to 1 MHz, against the specification's 40 dB (row psrr, extracted). At 1 MHz the worst is 49.6 dB, under the stretch figure of 50 dB in one sample. At ss, 1.62 V, −20 °C with passives low the worst sample reads 44.8 dB (row psrr_crossing). Before the common-mode gain stages the worst read 53.1 dB and the median 58.8 dB at tt. The worst samples now dip between 100 kHz and 1 MHz, where the common-mode loops have the least gain, and the cause is open (doc/design_review.rst, R43).

The model takes the supply currents of each sample's mismatched cells and carries the common-mode half of each node pair, whose swing the mismatch turns differential. It agrees with the psrr bench within 0.06 dB in every sample, 47.71 dB worst and 55.50 dB median (`make record-rejection`, doc/records/rejection_samples.csv). The worst sample dips to 47.7 dB near 0.63 MHz and stays above 52.5 dB at 10 MHz.

![rejection](records/rejection.png)

## Noise

The input-referred noise from 10 kHz to 1 MHz is 225 µVrms at tt and 194 to 262 µVrms over the five corners (extracted, .noise). It is over the specification's stretch figure of 250 µVrms at the hot corners (255 µVrms at ss_hot, 262 µVrms at ff_hot and 265 µVrms at ff_hot_low_supply). The stretch row is printed only. At tt the tails give 59% of the output noise and the loads 30%, with flicker noise rising below 100 kHz. The model takes the noise current into each held node pair and agrees with the transistors within 0.05% at every corner (`make record-noise`, doc/records/noise_summary.csv).

![noise](records/noise.png)

## Mismatch

Rows with mismatch run 20 fixed-seed samples.

| Row | Corner | Limit | Worst sample | Spread | Source |
|---|---|---|---|---|---|
| psrr | tt | ≥ 40 dB | 47.7 dB | 47.7 to 60.7 dB, median 55.5 dB | extracted |
| psrr_1meg (stretch) | tt | ≥ 50 dB | 49.6 dB, missed | 49.6 to 65.1 dB, 1 of 20 under | extracted |
| psrr_crossing | ss_cold_passives_low | ≥ 40 dB | 44.8 dB | 44.8 to 58.1 dB, median 52.4 dB | extracted |
| wake_cm_mismatch | tt | ≤ 10 mV | 4.17 mV | 0.10 to 4.17 mV, median 1.36 mV | extracted |

The load mirrors' mismatch gives about 4 mV (one sigma) of common-mode error through the error pair alone. The gain stage of each CMFB divides it by about five, so wake_cm_mismatch is met in every sample. The supply rejection with mismatch fell by about 3 dB in the median and 5 dB in the worst sample with the gain stage, as doc/design_review.rst records under R43.

## Crossings of the ranges

Every bench ran once outside CI at the seven crossings of process, supply, temperature and passives that the specification's ranges allow beside the five corners, with psrr and the wakeup bench at their 20 samples (`make crossings`, extracted, doc/crossings.md, which lists every figure and the command of each run).

| Crossing | f3db (MHz) | Ripple (dB) | HD3 (dBc) | psrr, worst of 20 (dB) | Settling (µs) | CM error, worst of 20 (mV) | Supply (µA) | Noise (µVrms) | Model's distance (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 0.991 | 0.574 | -56.5 | 47.9 | 3.25 | 5.85 | 183 | 192 | 0.40 |
| ff_hot_low_supply | 0.997 | 0.414 | -78.1 | 47.4 | 1.86 | 3.00 | 201 | 265 | 0.48 |
| ff_cold_low_supply | 1.011 | 0.448 | -54.0 | 44.3 | 2.53 | 2.88 | 128 | 197 | 0.47 |
| ss_cold_passives_low | 1.014 | 0.437 | -54.6 | 44.8 | 2.46 | 2.69 | 135 | 201 | 0.47 |
| ss_hot_passives_low | 1.008 | 0.398 | -80.0 | 47.9 | 1.84 | 2.96 | 216 | 268 | 0.47 |
| ff_cold_passives_high | 0.999 | 0.585 | -56.1 | 47.3 | 3.41 | 6.41 | 176 | 188 | 0.40 |
| ff_hot_passives_high | 0.995 | 0.551 | -92.9 | 50.2 | 2.97 | 6.70 | 287 | 253 | 0.40 |

Every row of the specification is met at every crossing, HD3 at ff_cold with code 0 included (−48.1 dBc), except the stretch rows: noise at the hot crossings (up to 268 µVrms) and the supply rejection at 1 MHz (down to 46.4 dB in the worst sample). wake_cm_mismatch is met at every crossing, at 6.70 mV at worst (ff_hot_passives_high), where it read up to 22.1 mV before the common-mode gain stages. The project rows that miss there are those that the specification holds at tt alone: the node loss of node A (up to 9.15%), the loop transconductance (0.137 µA/mV at ff_cold_low_supply and 0.143 µA/mV at ss_cold_passives_low, against the 0.15 µA/mV held at tt) and the supply current (287 µA at ff, 1.98 V, 85 °C, passives high, code 22). The clamps stay open through every code step, and the output settles within 0.66 µs of the step from 0 to 31. With passives high the slow common-mode correction is slower, and with mismatch the wake-up settling stretches to 4.93 µs in the worst sample at ff_cold_passives_high and 4.56 µs at ss_cold_high_supply, against 3.41 µs and 3.25 µs without mismatch (doc/design_review.rst, R44). The model stays within 0.48% of the transistors' cutoff at every crossing.

## Model

The model predicts the differential response from the loss-aware biquad

H(s) = Gm1 Gm3 / (s² CA CB + s (CA gB + CB (Gm2 + gA)) + Gm3 Gm4 + (Gm2 + gA) gB),

with each of its terms taken from block benches at the same corner and code, inside the one command bench `model` (benches/model.py).

| Term | Where it comes from |
|---|---|
| Gm1, Gm3, Gm4 | AC transfer of each cell with both node pairs held at the trimmed filter's own operating point, 1 kHz to 100 MHz |
| Gm2 | mean of the other three, since it shares node A with that node's loss |
| Zero and pole of each cell | fitted to the same transfer up to 100 MHz, where the zero of the degeneration's capacitance lies near 90 MHz at tt |
| gA, gB | real part of each held node's admittance |
| CA, CB | MIMs and wiring read from the extracted netlist, each MIM size measured once at the corner, plus the devices' own capacitance from the core with every capacitor taken out, plus half the 1 pF load on node B |
| Cubic term | DC transfer of Gm1 over ±0.6 V, as the cubic that gives each cell's own third harmonic at the amplitude it sees |
| Supply coupling | current into the differential and common-mode half of each held node pair per volt on vdd, and the admittance of the common-mode halves with their coupling to the differential ones, 1 kHz to 100 MHz, in each mismatch sample |
| Noise | noise current into each held node pair from .noise, 1 kHz to 10 MHz |

The held nodes belong to the filter itself, switched by noiseless resistors, so a mismatch sample is one draw for the filter and its block figures. The netlist and device capacitances come to within 0.33% to 0.54% of the node capacitance that the held admittance shows (ca_gap_pct and cb_gap_pct of the model bench). We have not traced that gap. It is what puts the model's cutoff 0.39% to 0.48% high at every corner. The gap grew by about 0.1% with the common-mode gain stage, which we have not traced either.

| Figure | Model against transistors | Where |
|---|---|---|
| Cutoff, trimmed code | 0.39% to 0.48% high at every corner (row model_f3db ≤ 3%) | signoff run, third corner table |
| Cutoff, all 32 codes | 0.28% to 0.36% high | doc/records/code_map.csv |
| Ripple | within 0.003 dB | signoff run, model bench |
| HD3 | within 1 dB at 21 of 25 points, up to 3.9 dB off in the notch | doc/records/distortion_summary.csv |
| Supply rejection, 20 samples | within 0.05 dB in every sample | doc/records/rejection_samples.csv |
| Noise, 10 kHz to 1 MHz | within 0.05% | doc/records/noise_summary.csv |

The project row model_ripple holds the model's ripple to the specification's 0.2 to 0.8 dB at every corner. A planted fault draws each segment of the CMFB sense resistors a tenth of its length, a slip of one digit in layout/cmfb.py. The node losses then rise to about 23% and 20% of Gm at tt, the model's ripple falls under 0.1 dB at every corner and model_ripple fails. At tt model_f3db still reads 0.28%, since the model follows the changed losses.

## Layout

![layout](nbq_core.png)

| Cell | Size | Area | Wiring capacitance |
|---|---|---|---|
| nbq_core | 459.0 µm × 136.7 µm | 62 741 µm² | 2560 fF |
| nbq_bias | 100.4 µm × 56.1 µm | 5 614 µm² | 429 fF |
| nbq_tune | 39.0 µm × 23.1 µm | 902 µm² | 38 fF |

The three blocks are clean in the kit's KLayout deck and in Magic's full rules and match their schematics in netgen (signoff/core.toml, SIGNOFF PASS). The core's 0.063 mm² is over the plan's 0.06 mm² target, since the gain stages and their resistors widened each CMFB. The three blocks are drawn apart and joined by the nbq_top schematic, which estimates each line between them at 30 fF (10 fF for itune).

## What was not run

- Node A's excursion during wake-up has no row. Only the outputs' common mode is held.
- The supply rejection with mismatch is lower than before the common-mode gain stage (doc/design_review.rst, R43), and the stretch figure at 1 MHz is missed in one of 20 samples. The cause was not traced.
- Noise figures come from .noise and are not checked in a transient, since ngspice's devices are silent there.
- A code change in operation was simulated by the code-step bench (steps of 31 codes and of one code, pd low). A code change in the middle of a wake-up was not.
- pd falling before the reference current arrives, and a supply ramp with pd low, were run on the schematic only (doc/design_review.rst, R34 and R35), and are not bench cases.
- The trim was not run as a closed loop on chip, since the calibration search is later work. Each bench trims by bisection on its own simulation.
