# nunatak-biquad datasheet

nunatak-biquad is the channel-select filter of a zero-IF Bluetooth Low Energy receiver on SKY130 at 1.8 V. It is a fully differential Gm-C biquad with a second-order Chebyshev lowpass response, 0.5 dB of ripple and a cutoff of 1 MHz, taken 3 dB under the passband peak. A 5-bit current DAC trims the cutoff over process and temperature, and a power-down pin puts the macro to sleep between radio slots. It wakes settled within 2.6 µs at every corner, and within 2.7 µs in the worst of 20 mismatch samples at tt.

The trim code and power-down are pins driven by the SoC. A calibration logic, nbq_cal, will let the macro pick its own code from the SoC's clock. It is built and proven on its own (section Calibration logic), while the drive, the comparator and the switches that join it to the filter are not built yet.

Every figure below names its source. "Extracted" figures are transistor simulations of nbq_core, nbq_bias and nbq_tune from the capacitance extraction of their layouts, joined by the nbq_top schematic. "Model" figures come from the Python model in nunatak/model.py, fed by block benches on the same extracted netlists. "RTL" figures come from the logic's SystemVerilog in Icarus. Unless a section says otherwise, the figures come from the `signoff run` of signoff/biquad.toml and signoff/core.toml that the README names.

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

The four transconductors are one cell, an nfet_01v8_lvt pair with triode degeneration between its sources and pfet_01v8 loads. The DAC sets every tail current, and the replica in nbq_tune sets the degeneration gate, so Gm follows the code while Q holds. Each node pair has its own common-mode feedback, which senses through res_high_po resistors and steers a third of each load. A gain stage beside its error pair gives each loop about four times its gain below a zero near 250 kHz and none near its crossover. The fixed loads are biased from a copy of one tail, and a cascode holds that copy's drain, so that the fixed loads follow the tails with vdd. In power-down the mirrors are cut and both node pairs are clamped to vcm. The clamps let go once the tails carry their current, and stay open until pd rises again.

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
| Cutoff f3db after trim | 0.95 to 1.05 MHz | 0.984 to 1.011 MHz | ss_cold_passives_low, ff_cold | extracted |
| Passband ripple | 0.2 to 0.8 dB | 0.410 to 0.543 dB | ff_hot_low_supply, ss_cold | extracted |
| Deviation from the prototype to 2 MHz | ≤ 0.5 dB at tt, ≤ 1 dB | 0.077 dB at tt, 0.262 dB | ss_cold_passives_low | extracted |
| Supply rejection, DC to 1 MHz, 20 mismatch samples | ≥ 40 dB | 50.9 dB | tt | extracted |
| Supply rejection at 1 MHz (stretch), 20 mismatch samples | ≥ 50 dB | 52.6 dB, met in every sample | tt | extracted |
| HD3, 150 mV peak differential at 200 kHz | ≤ −40 dBc | −52.8 dBc | ff_cold | extracted |
| Wake-up settling, 1% of final | ≤ 5 µs | 2.59 µs, 2.62 µs worst of 20 samples at tt | ff_cold | extracted |
| Wake-up common-mode error | ≤ 10 mV | 2.12 mV, 7.46 mV worst of 20 samples at tt | ss_hot | extracted |
| Supply current | ≤ 200 µA at tt | 182.5 µA, 189.6 µA worst of 20 samples | tt | extracted |
| Power-down current | ≤ 500 nA at ff, 1.98 V, 85 °C | 158 nA | ff_hot | extracted |
| CM loop phase margin, codes 0 and 31 | ≥ 55° | 72.2° | ff_cold | extracted |
| Input noise, 10 kHz to 1 MHz (stretch) | ≤ 250 µVrms | 265 µVrms, missed | ff_hot_low_supply | extracted |
| Model cutoff against the transistors' | ≤ 3% | 0.47% | ff_cold | model and extracted |

ff_hot_low_supply (ff, 1.62 V, 85 °C, passives low) and ss_cold_passives_low (ss, 1.62 V, −20 °C, passives low) are crossings of the specification's ranges that sign-off keeps as corners beside its five.

## Results over the corners

<!-- corner tables: scripts/corner_table.py -->

Transistors, extracted layout, at the code that each bench's trim picks:

| Corner | Code | f3db (MHz) | Ripple (dB) | Deviation (dB) | HD3 (dBc) | Supply (µA) | Noise (µVrms) |
|---|---|---|---|---|---|---|---|
| tt | 12 | 1.004 | 0.503 | 0.077 | -64.6 | 182 | 225 |
| ss_cold | 12 | 0.998 | 0.543 | 0.059 | -57.2 | 176 | 194 |
| ss_hot | 25 | 0.996 | 0.475 | 0.065 | -69.4 | 286 | 257 |
| ff_cold | 4 | 1.011 | 0.464 | 0.237 | -52.8 | 117 | 194 |
| ff_hot | 12 | 1.004 | 0.446 | 0.114 | -87.4 | 188 | 262 |
| ff_hot_low_supply | 13 | 1.004 | 0.410 | 0.155 | -79.8 | 191 | 265 |
| ss_cold_passives_low | 5 | 0.984 | 0.430 | 0.262 | -53.6 | 120 | 202 |

Wake-up and common-mode loops, transistors, extracted layout:

| Corner | Clamp release (µs) | Settling (µs) | CM error (mV) | CM excursion (mV) | Loop A margin, code 0 (°) | Loop A margin, code 31 (°) | Loop B margin, code 0 (°) | Loop B margin, code 31 (°) | Loop A crossover, code 31 (MHz) | Loop B transconductance (µA/mV) | Loop B zero (kHz) | Code step 0 to 31 (µs) | Code step 31 to 0 (µs) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.77 | 2.34 | 1.34 | 39.1 | 80.5 | 75.6 | 94.6 | 90.0 | 14.5 | 0.166 | 256 | 0.85 | 1.60 |
| ss_cold | 0.79 | 2.44 | 1.58 | 43.6 | 81.6 | 79.7 | 96.7 | 90.4 | 12.9 | 0.172 | 211 | 0.88 | 1.38 |
| ss_hot | 0.56 | 2.22 | 2.12 | 54.1 | 82.4 | 80.7 | 96.7 | 91.0 | 11.3 | 0.213 | 202 | 1.19 | 2.13 |
| ff_cold | 1.10 | 2.59 | 1.08 | 29.8 | 79.5 | 72.2 | 90.8 | 89.9 | 17.5 | 0.124 | 321 | 0.58 | 1.26 |
| ff_hot | 0.77 | 2.24 | 1.20 | 34.8 | 80.7 | 74.1 | 87.7 | 91.1 | 14.7 | 0.153 | 316 | 0.88 | 1.73 |
| ff_hot_low_supply | 0.74 | 2.23 | 1.86 | 36.9 | 82.1 | 76.2 | 87.1 | 92.3 | 13.7 | 0.152 | 317 | 0.90 | 1.67 |
| ss_cold_passives_low | 1.08 | 2.55 | 1.48 | 36.1 | 81.6 | 78.7 | 87.4 | 92.0 | 14.1 | 0.123 | 331 | 0.67 | 0.76 |

Model against transistors at the code of the model bench:

| Corner | Code | f3db, transistors (MHz) | f3db, model (MHz) | Distance (%) | Ripple, model (dB) | HD3, model (dBc) | HD3, transistors (dBc) | Noise, model (µVrms) | Noise, transistors (µVrms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 1.0042 | 1.0085 | 0.43 | 0.501 | -64.0 | -64.6 | 224 | 225 |
| ss_cold | 12 | 0.9982 | 1.0023 | 0.41 | 0.542 | -56.7 | -57.2 | 194 | 194 |
| ss_hot | 25 | 0.9964 | 1.0005 | 0.41 | 0.474 | -72.4 | -69.4 | 256 | 257 |
| ff_cold | 4 | 1.0114 | 1.0162 | 0.47 | 0.462 | -52.8 | -52.8 | 194 | 194 |
| ff_hot | 12 | 1.0036 | 1.0083 | 0.47 | 0.444 | -86.5 | -87.4 | 262 | 262 |
| ff_hot_low_supply | 13 | 1.0040 | 1.0087 | 0.47 | 0.408 | -79.6 | -79.8 | 264 | 265 |
| ss_cold_passives_low | 5 | 0.9842 | 0.9888 | 0.46 | 0.428 | -53.5 | -53.6 | 202 | 202 |

<!-- end of corner tables -->

## Frequency response

![response](records/response.png)

The response after trim at the five corners lies within 0.24 dB of the ideal prototype up to 2 MHz, 0.237 dB at ff_cold (`make record-response`, extracted, doc/records/response.csv).

## Trim

The cutoff rises with the code. The DAC gives the tails I(code) = (10 + code) × 0.5 µA per unit at the 10 µA reference, so the tail current grows fourfold from code 0 to code 31. The cutoff grows only 2.3 times over the same range (0.63 to 1.42 MHz at tt), roughly as the current to the power 0.58. One step moves the cutoff by 5.9% at code 0 and 1.4% at code 31, 2.7% on average.

| Corner | Code picked | Cutoff at codes 0 and 31 (MHz) | Step at the picked code | Model's distance from the transistors, worst code |
|---|---|---|---|---|
| tt | 12 | 0.632, 1.423 | 2.6% | 0.45% |
| ss_cold | 12 | 0.625, 1.423 | 2.6% | 0.41% |
| ss_hot | 25 | 0.483, 1.093 | 1.6% | 0.41% |
| ff_cold | 4 | 0.826, 1.862 | 4.2% | 0.50% |
| ff_hot | 12 | 0.634, 1.417 | 2.5% | 0.50% |

The cutoffs are the transistors' at each of the 32 codes (`make record-code-map`, extracted, doc/records/code_map.csv and code_map_summary.csv). The trim leaves at most half a step of error, 2.1% at ff_cold, inside the specification's 5%. The range covers every corner. At ss_hot the trim picks code 25, with six codes above it, and code 31 reaches 1.093 MHz there, 9.3% over the target. At ff_cold it picks code 4, with four codes below it, and code 0 gives 0.826 MHz there.

![code map](records/code_map.png)

A user of the macro trims it once per part, at its supply and temperature of use or at a calibration point:

1. Release power-down and apply a tone near 1 MHz through the filter, or use the receiver's own calibration path.
2. Find the code whose cutoff lies nearest 1 MHz by bisection over the 32 codes, as the benches do (`trim` in nunatak/bench.py). The cutoff rises with the code, so the benches take seven measurements, codes 0 and 31 and five halvings.
3. Keep the code in the SoC's register and drive the code pins from it.

The trim corrects process and temperature together. At a fixed code the cutoff falls by about 0.25% per °C, from 0.998 MHz at ss_cold to 0.767 MHz at ss_hot with code 12 and from 1.011 MHz to 0.774 MHz between ff_cold and ff_hot with code 4 (code map record). With half a step of trim error, a part therefore stays within 5% for about ±10 °C around the temperature at which it was trimmed, and the SoC must trim again when the temperature moves further. A code change in operation leaves the clamps open and settles within 1.19 µs for a step from 0 to 31 and within 2.13 µs for the step back (section Common-mode loops), so the SoC can retrim between receive slots without power-down.

## Supply current

The supply current rises with the code, from about 80 to 87 µA at code 0 to about 325 to 347 µA at code 31 over the five corners (code map record), since the DAC sets every tail and the CMFB, gain-stage and tune currents with it. The specification holds it to 200 µA at tt, where the trim picks code 12 and the macro draws 182.5 µA (row idd, extracted), 2.5 µA over the 180 µA aimed at. Each gain stage's tail has seven fingers of the vbc diode and the tune replica runs at half a tail, which brought the current at tt down from 191.9 µA (doc/failures/supply_current_margin.md). The 20 mismatch samples at tt draw 168.9 to 189.6 µA (project row idd_mismatch, 200 µA).

Where the cells are slow the trim picks a high code, and the current follows. ss_hot picks code 25 and draws 286 µA, over the 200 µA that holds at tt. A system budget must allow for the 286 µA of ss_hot.

| Corner | Code picked | Supply current (µA) |
|---|---|---|
| tt | 12 | 182.5 |
| ss_cold | 12 | 175.8 |
| ss_hot | 25 | 286.3 |
| ff_cold | 4 | 117.4 |
| ff_hot | 12 | 188.4 |
| ff_hot_low_supply | 13 | 191.4 |
| ss_cold_passives_low | 5 | 120.2 |

The table gives the wake-up bench's settled current after release in the signoff run, the figure of row idd. The model bench's operating point at the same code agrees within 0.1 µA. The plot gives the current at every code from the operating point of the model bench (`make record-code-map`, extracted, doc/records/supply_current.csv).

![supply current](records/supply_current.png)

## Power-down and wake-up

In power-down the macro draws 158 nA from vdd and 0.9 nA from the reference pin at ff, 1.98 V and 85 °C (row ipd_total, 159 nA, extracted). The reference current must be present before pd falls. After pd falls, the outputs stay clamped to vcm until a copy of the tail current beats a reference from vbc. The clamps let go 0.56 µs (ss_hot) to 1.10 µs (ff_cold) after the release, when Gm1's tail carries 89.9% to 94.5% of its settled current, and the differential output is within 1% of its final value 2.22 µs to 2.59 µs after it. The corner table above gives each corner's figures. The release then latches until pd rises, so a code step in operation leaves the clamps open.

![wake-up](records/wakeup.png)

The wake-up bench trims with no input, then holds 100 mV differential at the input and releases pd at 1 µs. The plot shows ff_cold, the corner that settles last (`make record-wakeup`, extracted, doc/records/wakeup.csv). The common mode swings by up to 54.1 mV (ss_hot) while the loops take over and is within 2.12 mV of 0.9 V from the 5 µs mark on at every corner (ss_hot). With mismatch the settling spreads from 1.82 to 2.62 µs over the 20 samples at tt (project row wake_settle_mismatch, 3.0 µs), because a sample's common-mode correction takes the slow path of the loops and moves Gm4's degeneration as it goes. With the doublet's zero near 250 kHz that path settles faster than with the first lag filter, whose zero lay at 94 to 165 kHz and whose samples settled in up to 3.66 µs (doc/failures/doublet_slow_tail.md).

If pd falls before the reference current arrives, the leakage of the reference source can bring the bias up far enough for the release to latch, and the clamps are then open when the reference comes. This order of the pins is outside the conditions above.

## Common-mode loops

Each CMFB has a diode-loaded error pair, which alone sets the loop's crossover, and a gain stage beside it. The gain stage is a pair with a mirror load whose output joins the CMFB's diode. It sees the sense node through a lag filter of 0.33 MΩ and 4.8 pF returned to vcm, so it adds about four times the error pair's gain at DC and none above the doublet's zero. Its tail is seven fingers of the vbc diode, 7/6 I(code), and follows vbc through 0.65 MΩ, which wakes it slowly enough for its mirror. An 80 fF MIM from the tail's gate to the lag node returns the charge that a code step puts on the lag node through the pair's gate capacitance. Each clamp shorts its CMFB's lag capacitor while the node is clamped and for about 0.5 µs after the release, so the gain stage starts once the tails have settled.

The lag filter was first 1.3 MΩ, with its zero at 94 to 165 kHz. Its slow common-mode tail spread the wake-up settling with mismatch, so the resistor was cut to a quarter and the capacitor kept (doc/failures/doublet_slow_tail.md). Each lag net is a short met3 bridge between its CMFB and its clamp, off the channel, so that lines which follow vdd couple little into a node that the gain stage amplifies (section Supply rejection).

The loops bench breaks each CM loop at its ctl and cfb ports with a Tian probe, at codes 0 and 31, the ends of the trim range. The margins of both loops at both codes are in the second corner table above. The lowest is 72.2° (loop A at code 31, ff_cold), against the specification's 55°. At the trimmed code the bench also puts a common-mode test current into each node pair and prints the current that the loop returns per mV of common-mode error, and the doublet's zero. Node B's loop, the weaker, returns 0.166 µA/mV at tt (project row loop_gm, at least 0.15 µA/mV) and 0.123 µA/mV (ss_cold_passives_low) to 0.213 µA/mV (ss_hot) over the corners, since it follows the trimmed current. The row holds the typical corner, where wake_cm_mismatch holds the mismatch. The zero lies between 202 kHz (ss_hot) and 360 kHz (ss_cold_passives_low) as loop A reads it. Both loops share one CMFB cell and so one zero, and loop B, whose crossover is lower, reads it up to 8% lower (331 kHz at ss_cold_passives_low).

The code-step bench holds 100 mV at the input with pd low and steps the code from 0 to 31, back to 0, to the trimmed code and then one code either side of it. The clamp gates stay within 0.0044% of vdd (project row code_step_clamp, 25%). The output settles within 1% 0.58 to 1.19 µs after the step up (project row code_step_settle, 1.5 µs) and 0.76 to 2.13 µs after the step back to 0 (project row code_step_settle_down, 2.5 µs), where vbn discharges slowly. Both worst figures are at ss_hot. The step up settles later at every corner since the cascode on the vbp copy was added (0.41 to 0.61 µs before), and we have not found why (doc/design_review.rst, R56). A step of one code moves the output by less than 1%.

## Linearity

The worst HD3 at the specification's 150 mV peak differential and 200 kHz is −52.8 dBc at ff_cold, 12.8 dB inside the −40 dBc limit (row hd3, extracted). ff_cold picks the lowest code, where the tails carry least and the signal takes the largest share of them. The model puts ff_cold at −40 dBc for about 259 mV (`make record-distortion`). Its IM3, two tones at 200 and 250 kHz of 150 mV each, is −45.5 dBc at ff_cold and −54.3 dBc at tt (model bench, signoff run).

Each cell's third-order term first expands and then compresses with amplitude, so HD3 has a notch between about 70 mV and 150 mV whose place depends on the corner. Below it HD3 stays near −70 to −80 dBc. The model follows the transistors through this, at 21 of 25 points within 1 dB (`make record-distortion`, hd3 bench at 25, 50, 100, 150 and 300 mV, extracted, doc/records/distortion_summary.csv). The misses lie at the notch, where the cells' static transfer nearly cancels and other terms set the distortion. The model is 1.7 dB off at tt and 100 mV, and 1.3 dB, 3.0 dB and 7.7 dB off at ss_hot at 100 mV, 150 mV and 300 mV. At ss_hot, with code 25, the model's notch is broad and shallow, near −72.5 dBc from 100 to 250 mV, while the transistors rise to −62.4 dBc at 300 mV. The model's HD3 is not to be trusted within the notch, nor at ss_hot above 100 mV.

![distortion](records/distortion.png)

## Supply rejection

The supply rejection is the 10 kHz signal gain over the gain from vdd to the differential output. A matched filter has almost none of that gain, so the figure is set by mismatch. Over 20 fixed-seed samples at tt the worst is 50.9 dB (sample 11) and the median 56.3 dB from DC to 1 MHz, against the specification's 40 dB (row psrr, extracted) and the 50 dB that the project holds (row psrr_margin). At 1 MHz the worst is 52.6 dB, so the stretch figure of 50 dB is met in every sample (row psrr_1meg). At ss, 1.62 V, −20 °C with passives low the worst sample reads 46.5 dB and the median 51.6 dB (row psrr_crossing). The worst samples dip near 500 kHz, where the filter's response to a current injected at a node peaks, while every tt sample reads at least 61.6 dB at DC (the psrr bench's curves in the same run).

Two paths set the rejection with mismatch, and both are repaired.

- Wiring into the lag nets (doc/design_review.rst, R45). In the first drawn core the lag nets ran along the channel, and the extraction put 11.5 fF from ctla and 3.2 fF from cfba on lagb, a node that the gain stage amplifies about four times. Each lag net is now a short met3 bridge between its CMFB and its clamp, and a vss guard track runs between the load-gate tracks and the signal tracks. The coupling of lagb to the load-gate lines and vdd fell from 17.4 fF to 1.14 fF in the extracted core, and the guard evened the coupling of the cfbb track into node A (doc/failures/lag_supply_coupling.md).
- The common-mode loads' mismatch (R56). The vbp copy xmnl had its drain on vbp, which follows vdd, so the fixed loads gained 14.4% of their current per volt of vdd against the tails' 6.4%. The loops took the excess out through the common-mode loads, which are the smallest and most sensitive devices of each cell. An lvt cascode xmnlc with its gate on vref now holds the copy's drain at 0.13 to 0.21 V, and the fixed loads gain 8.0% per volt (schematic deck of nbq_bias alone at tt and code 12, doc/failures/supply_rejection_dc_mismatch.md).

With the guard alone the worst tt sample read 48.6 dB, and with the cascode it reads 50.9 dB. The median stayed near 56 dB (56.7 dB before the cascode), so another mismatch path of the extracted blocks sets most samples, and row psrr_margin keeps only 0.9 dB of margin. We have not found that path yet.

The model takes the supply currents of each sample's mismatched cells and carries the common-mode half of each node pair, whose swing the mismatch turns differential. It agrees with the psrr bench within 0.05 dB in every sample, 50.88 dB worst and 56.22 dB median against the bench's 50.88 dB and 56.25 dB (`make record-rejection`, extracted, doc/records/rejection_samples.csv). The worst sample dips to 50.9 dB near 0.5 MHz and stays above 52.1 dB up to 10 MHz.

![rejection](records/rejection.png)

## Noise

The input-referred noise from 10 kHz to 1 MHz is 225 µVrms at tt and 194 to 262 µVrms over the five corners (noise bench, extracted, .noise). It is over the specification's stretch figure of 250 µVrms at the hot corners (257 µVrms at ss_hot, 262 µVrms at ff_hot and 265 µVrms at ff_hot_low_supply). The stretch row is printed only. At tt the tails give 59% of the output noise and the loads 30%, with flicker noise rising below 100 kHz. The model takes the noise current into each held node pair and agrees with the transistors within 0.05% at every corner (`make record-noise`, extracted, doc/records/noise_summary.csv).

![noise](records/noise.png)

## Mismatch

Rows with mismatch run 20 fixed-seed samples.

| Row | Corner | Limit | Worst sample | Spread | Source |
|---|---|---|---|---|---|
| psrr | tt | ≥ 40 dB | 50.9 dB | 50.9 to 66.9 dB, median 56.3 dB | extracted |
| psrr_margin (project) | tt | ≥ 50 dB | 50.9 dB | the samples of psrr | extracted |
| psrr_1meg (stretch) | tt | ≥ 50 dB | 52.6 dB | 52.6 to 68.2 dB, median 57.2 dB | extracted |
| psrr_crossing (project) | ss_cold_passives_low | ≥ 40 dB | 46.5 dB | 46.5 to 60.7 dB, median 51.6 dB | extracted |
| wake_cm_mismatch (project) | tt | ≤ 10 mV | 7.46 mV | 0.23 to 7.46 mV, median 1.41 mV | extracted |
| wake_settle_mismatch (project) | tt | ≤ 3.0 µs | 2.62 µs | 1.82 to 2.62 µs, median 2.35 µs | extracted |
| idd_mismatch (project) | tt | ≤ 200 µA | 189.6 µA | 168.9 to 189.6 µA, median 179.4 µA | extracted |

The load mirrors' mismatch gives about 4 mV (one sigma) of common-mode error through the error pair alone, and the gain stage of each CMFB divides it by about four. The worst sample of wake_cm_mismatch rose from 4.67 mV to 7.46 mV with the cascode on the vbp copy. The fixed loads now carry 3.6% to 5.3% less current and the loops supply the rest, which also raised the static error at the corners (wake_cm 2.12 mV at ss_hot against 0.02 mV before, doc/failures/supply_rejection_dc_mismatch.md). Every sample stays under the specification's 10 mV.

## Crossings of the ranges

Every bench ran once outside CI at the seven crossings of process, supply, temperature and passives that the specification's ranges allow beside the five corners, with psrr and the wakeup bench at their 20 samples (`make crossings`, extracted, doc/crossings.md, which lists every figure and the command of each run). ff_hot_low_supply and ss_cold_passives_low are also sign-off corners and read as in the corner tables.

| Crossing | Code | f3db (MHz) | Ripple (dB) | HD3 (dBc) | psrr, worst of 20 (dB) | Settling (µs) | Settling, worst of 20 (µs) | CM error, worst of 20 (mV) | Supply (µA) | Noise (µVrms) | Model's distance (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | 11 | 1.001 | 0.571 | -56.5 | 51.3 | 2.44 | 2.94 | 7.18 | 174 | 192 | 0.40 |
| ff_hot_low_supply | 13 | 1.004 | 0.410 | -79.8 | 50.3 | 2.23 | 2.37 | 8.04 | 191 | 265 | 0.47 |
| ff_cold_low_supply | 5 | 1.020 | 0.444 | -53.9 | 45.7 | 2.53 | 3.26 | 8.20 | 122 | 197 | 0.48 |
| ss_cold_passives_low | 5 | 0.984 | 0.430 | -53.6 | 46.5 | 2.55 | 3.04 | 8.00 | 120 | 202 | 0.46 |
| ss_hot_passives_low | 14 | 0.992 | 0.394 | -81.1 | 50.8 | 2.19 | 2.28 | 7.76 | 198 | 270 | 0.48 |
| ff_cold_passives_high | 10 | 1.009 | 0.582 | -56.1 | 50.4 | 2.51 | 3.23 | 7.41 | 167 | 188 | 0.40 |
| ff_hot_passives_high | 22 | 1.003 | 0.546 | -98.9 | 54.2 | 2.26 | 2.87 | 7.38 | 272 | 253 | 0.40 |

Every row of the specification is met at every crossing, HD3 at ff_cold with code 0 included (−48.0 dBc), except the stretch rows. Noise misses its stretch figure at the hot crossings (up to 270 µVrms at ss_hot_passives_low), and the supply rejection at 1 MHz misses it at ff_cold_low_supply and ss_cold_passives_low (47.4 dB and 47.8 dB in the worst sample, 6 of 20 samples under at each).

- Wake-up with mismatch. The worst of the 20 samples settles in 2.28 to 3.26 µs over the crossings, within the 4 µs that the plan aims at for the crossings and the specification's 5 µs. The slowest is ff_cold_low_supply (3.26 µs), and ss_cold_passives_low and ff_cold_passives_high also exceed the 3.0 µs that row wake_settle_mismatch holds at tt. Before the repairs the worst sample read 4.93 µs at ff_cold_passives_high.
- wake_cm_mismatch is met at every crossing, at 8.20 mV at worst (ff_cold_low_supply) against 10 mV. It read 6.70 mV at worst in the crossing run before the repairs, and it rose by about as much at tt (4.67 to 7.46 mV). In a mismatch sample the common mode swings by up to 83.2 mV during the wake-up (ff_cold_low_supply), under the 100 mV of row wake_excursion.
- Supply rejection. The worst sample reads 45.7 dB at ff_cold_low_supply and 46.5 dB at ss_cold_passives_low, under the 50 dB that row psrr_margin holds at tt, and 50.3 to 54.2 dB at the other crossings.
- The clamps stay open through every code step (0.0043% of vdd at worst), and the output settles within 1.15 µs of the step from 0 to 31 and within 2.12 µs of the step back (ff_hot_passives_high), against the 1.5 µs and 2.5 µs of rows code_step_settle and code_step_settle_down.
- The loops keep 73.7° at worst (ff_cold_passives_high), and the doublet's zero lies between 187 kHz (ff_hot_passives_high) and 360 kHz (ss_cold_passives_low).
- The model stays within 0.48% of the transistors' cutoff at every crossing.

The other rows that miss at the crossings are those held at tt alone. They are the node loss of node A (up to 9.30% at ss_hot_passives_low), the loop transconductance (0.125 µA/mV at ff_cold_low_supply and 0.123 µA/mV at ss_cold_passives_low, against the 0.15 µA/mV held at tt), psrr_margin and wake_settle_mismatch as above, and the supply current of rows idd and idd_mismatch. At ff, 1.98 V, 85 °C with passives high the trim picks code 22 and the macro draws 272 µA (262.9 to 277.8 µA over the samples), and at ss_hot_passives_low 7 of the 20 samples draw over 200 µA (206.9 µA at worst).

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

The held nodes belong to the filter itself, switched by noiseless resistors, so a mismatch sample is one draw for the filter and its block figures. The netlist and device capacitances come to within 0.33% to 0.55% of the node capacitance that the held admittance shows (ca_gap_pct and cb_gap_pct of the model bench). We have not traced that gap. It is what puts the model's cutoff 0.41% to 0.47% high at every corner. The gap grew by about 0.1% with the common-mode gain stage, which we have not traced either.

| Figure | Model against transistors | Where |
|---|---|---|
| Cutoff, trimmed code | 0.41% to 0.47% high at every corner (row model_f3db ≤ 3%) | signoff run, third corner table |
| Cutoff, all 32 codes | 0.37% to 0.50% high | doc/records/code_map.csv |
| Ripple | within 0.003 dB | signoff run, model bench |
| HD3 | within 1 dB at 21 of 25 points, up to 7.7 dB off at ss_hot and 300 mV | doc/records/distortion_summary.csv |
| Supply rejection, 20 samples | within 0.05 dB in every sample | doc/records/rejection_samples.csv |
| Noise, 10 kHz to 1 MHz | within 0.05% | doc/records/noise_summary.csv |

The project row model_ripple holds the model's ripple to the specification's 0.2 to 0.8 dB at every corner. A planted fault draws each segment of the CMFB sense resistors a tenth of its length, a slip of one digit in layout/cmfb.py. The node losses then rise to about 24% and 20% of Gm at tt, the model's ripple falls under 0.1 dB at every corner and model_ripple fails. At tt model_f3db still reads 0.39%, since the model follows the changed losses.

## Calibration logic

nbq_cal (rtl/, synthesisable SystemVerilog) is the search that will let the macro pick its own code from the SoC's 32 MHz clock. In calibration mode the damping transconductor Gm2 is driven from a square wave at the clock divided by 37, so the filter becomes a resonator, and a latched comparator on node B tells the logic whether the code is too high or too low. The drive, the comparator and the switches on Gm2's gates are not built yet. The logic is therefore proven on its own against a model of the resonator, and its figures are not yet the macro's. The datasheet's section on the calibrated search follows with the macro.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | 32 MHz reference clock, asynchronous active-low reset |
| start | input | a rising edge begins a search and is ignored while one runs |
| pd | input | the macro's power-down, may be asynchronous to clk, aborts a search at once |
| cmp | input | the comparator's decision, latched at a rising clock edge and read at the next one |
| manual, code_in[4:0] | input | manual high puts code_in on code, as the code pins do today |
| code[4:0] | output | the code to the DAC, held through power-down, 16 after reset |
| cal, drive, swap, en, done | output | calibration mode, drive bit, comparator input swap, comparator enable, search complete |

A search starts at code 16 and decides five bits, MSB first. After each code change it waits 8 drive periods (9.25 µs, 10 periods for the first code), which covers the 2.5 µs of row code_step_settle_down and 1.8 time constants of the resonator at its highest Q. Each bit then takes a majority of four strobes, one per drive period, and the comparator's inputs are swapped on alternate periods so that its offset cancels in the vote. After the five bits the logic times the crossing at the result and at the next code up, and keeps the code nearer the target once it has checked that the two codes straddle it. A search takes 80 drive periods. pd or manual drops the calibration outputs and puts the last completed code on the pins at once, even with the clock stopped. The clock must not stop while cal is high unless pd is raised first.

| Figure | Limit | Result | Source |
|---|---|---|---|
| Failed cases of the logic bench (row cal_logic_failures) | 0 | 0 of 117 cases | RTL in Icarus against the resonator model |
| Distance of the searched code's cutoff from 1 MHz, best code 8 and above (row cal_logic_error) | ≤ 3% | 1.06% | RTL against the resonator model |
| The same, best code under 8 (row cal_logic_error_low) | ≤ 4% | 1.86% | RTL against the resonator model |
| Search time from start to done (row cal_logic_time) | ≤ 100 µs | 92.75 µs | RTL in Icarus |
| Unknown or floating output bits after reset (row cal_reset_unknowns) | 0 | 0 of 23 475 samples | RTL in Icarus |
| Violations of the detailed router's DRC (row flow_route_drc) | 0 | 0 | routed sky130hd layout |
| Setup and hold slack at ss, 1.60 V, 100 °C | ≥ 0 ns | 12.45 ns, 0.477 ns | routed, OpenROAD extraction, 5% derate |
| Setup and hold slack at ff, 1.95 V, −40 °C | ≥ 0 ns | 14.80 ns, 0.177 ns | routed, OpenROAD extraction, 5% derate |

The figures come from the commands logic, reset and flow of the same `signoff run` of signoff/biquad.toml, each run once. The logic bench's resonator takes the transistor cutoff of each code from doc/records/code_map.csv, Q from 6.9 to 10.2, comparator offsets of ±3 mV and a code that reaches the resonator 2.5 µs late. The file holds the code map recorded on the repaired macro. Over a sweep of 900 targets on the tt map the search keeps the farther of the two codes that straddle the target 53 times, 13 of them where one step exceeds 3% (wrong_picks and wrong_picks_wide), since one clock of timing cannot rank codes whose crossings lie under a clock apart. The routed logic has 584 cells and 5 486 µm² of cell area, and draws 234 µW by the flow's vectorless estimate at the typical Liberty, with every input toggling on a tenth of the clock cycles.

## Layout

![layout](nbq_core.png)

| Cell | Size | Area | Wiring capacitance |
|---|---|---|---|
| nbq_core | 459.0 µm × 135.1 µm | 62 006 µm² | 2465 fF |
| nbq_bias | 100.0 µm × 56.9 µm | 5 694 µm² | 455 fF |
| nbq_tune | 39.0 µm × 23.1 µm | 902 µm² | 29 fF |

The three blocks are clean in the kit's KLayout deck and in Magic's full rules and match their schematics in netgen (signoff/core.toml, SIGNOFF PASS). The core places the four transconductors, both CMFBs and both clamps in one row over a channel of met3 tracks. Each clamp sits beside its CMFB, so that each lag net is a short met3 bridge between the two cells and never enters the channel, and a vss guard track lies between the load-gate tracks and the signal tracks. The core's 0.062 mm² is over the plan's 0.06 mm² target, since the gain stages and their resistors widened each CMFB and each clamp grew to the row's height for its delay resistor. nbq_bias grew by 0.8 µm in height for the cascode on the vbp copy. The three blocks are drawn apart and joined by the nbq_top schematic, which estimates each line between them at 30 fF (10 fF for itune).

## What was not run

- Node A's excursion during wake-up has no row. Only the outputs' common mode is held.
- The worst of the 20 tt samples of the supply rejection keeps only 0.9 dB over row psrr_margin. The mismatch path of the extracted blocks that holds the median near 56 dB has not been found (doc/design_review.rst, R56).
- The settling after the code step from 0 to 31 grew with the cascode on the vbp copy (1.19 µs at ss_hot against 0.61 µs), and we have not found why (R56).
- Rows psrr_margin and wake_settle_mismatch hold tt only. At the crossings the worst sample's rejection reads 45.7 dB (ff_cold_low_supply) and 46.5 dB (ss_cold_passives_low), and three crossings settle in 3.04 to 3.26 µs in the worst sample (section Crossings of the ranges).
- Noise figures come from .noise and are not checked in a transient, since ngspice's devices are silent there.
- A code change in operation was simulated by the code-step bench (steps of 31 codes and of one code, pd low). A code change in the middle of a wake-up was not.
- pd falling before the reference current arrives, and a supply ramp with pd low, were run on the schematic only (doc/design_review.rst, R34 and R35), and are not bench cases.
- The calibration logic was run in Icarus against a model of the resonator only, since the drive, the comparator and the switches on Gm2's gates are not built. The search was not run with the macro in ngspice, and each bench still trims by bisection on its own simulation.
- The stock flow runs no LVS on the routed logic, because its `make lvs` fails as installed.
