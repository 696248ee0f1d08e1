# Supply rejection limited by the common-mode loads at DC

With the lag nets out of the channel and the vss guard between the load-gate tracks and the signal tracks (lag_supply_coupling.md), the project row psrr_margin still misses. The worst of the 20 tt samples reads 48.6 dB at 500 kHz and 50.6 dB at DC, and psrr_1meg is met in every sample at 50.4 dB at worst (`signoff sim signoff/biquad.toml psrr --corner tt --samples 20`, extracted).

## Cause

The worst sample is flat from DC to 100 kHz, and its dip near 500 kHz is the peaking of the filter's response to a current injected at a node. The wiring no longer sets it. The nominal rejection of the extracted core reads 71.2 dB at 1 MHz, and removing every lag coupling changed the worst sample by 0.3 dB. The schematic's own 20 samples read 52.2 dB at worst, also at DC (`signoff sim signoff/biquad.toml psrr --corner tt --samples 20 --schematic`).

We found the mismatch that sets the DC rejection with a deck of the schematic at tt and code 12, with a 1 mV source in series with the gate of one device of one cell and an AC source on vdd (ngspice with signoff's start-up file).

| Device, one side of one cell | Differential supply gain per mV of offset, Gm1 | Gm3 |
|---|---|---|
| common-mode load xmc (w = 4, l = 1) | 1.07e-4 | 1.35e-4 |
| fixed load xmf, one half (w = 8, l = 2) | 5.3e-5 | 3.6e-5 |
| tail xmt (w = 60, l = 4) | 1.8e-5 | 8.3e-5 |
| input device xmi (w = 6, l = 1) | 1.9e-5 | 1.1e-5 |

The common-mode loads are both the most sensitive and the smallest devices, so they set the rejection with mismatch. An offset of a common-mode load adds gm × ΔVt to its node, and that current moves with the supply because the common-mode load current itself falls by 11.5% per volt of vdd. The loop takes out the fixed loads' excess, which rise by 14% per volt against the tails' 5.9%. Most of that excess is the vbp copy xmnl, whose drain is vbp and follows vdd (6.4% per volt), and only about 1.7% per volt comes from the fixed loads sitting at another source-drain voltage than their diode.

## Attempts

1. A pfet_01v8_lvt cascode (w = 4, l = 0.5, gate on vss) under the vbp diode, which holds the diode's drain near 0.82 V, close to the loads' 0.9 V. The worst schematic sample moved from 52.2 to 53.2 dB with the same draws, and the common-mode load's sensitivity fell by only 11%. Not kept, since it does not reach the copy's drain.
2. The gain stage's tail at eight fingers in place of seven. The worst schematic sample read 52.2 dB either way, so the loop gain at DC does not set this path.
3. Common-mode loads of four times the area at the same W/L (w = 8, l = 2, two fingers of 4 µm each, as the fixed loads have), drawn as four fingers with the loads 0.45 µm right of centre. The worst schematic sample read 54.8 dB and the worst extracted sample 52.3 dB (`signoff sim signoff/biquad.toml psrr --corner tt --samples 20`, with and without `--schematic`). The longer load no longer mirrors the CMFB diode (w = 4, l = 1). At the same W/L and gate voltage a pfet_01v8 of l = 2 carries about 0.6 of the current of one of l = 1 near 3.5 µA at tt, and loop_gm fell to 0.124 µA/mV at tt on the extracted core, under its 0.15 µA/mV (`signoff sim signoff/biquad.toml loops --corner tt,ff_cold`). cm_pm fell to 63.4° at ff_cold there, and to 60.0° at ff_cold on the schematic over the seven corners. Not kept. Two variants were run on the schematic only, in a copy of the project.
   - CMFB diodes xmp1 and xmp2 scaled the same way (w = 8, l = 2). loop_gm returns to 0.160 µA/mV, but cm_pm falls to 54.3° at tt and 50.3° at ff_cold, since the load gates put four times the capacitance on ctl.
   - Loads of w = 16, l = 2 against the diodes as they are, close to a ratio of one at the operating point. cm_pm falls to 34.3° at tt.
4. An nfet_01v8_lvt cascode xmnlc (w = 40, l = 1, four fingers of 10 µm) between the vbp diode and the copy xmnl, with its gate on vref. It holds the copy's drain at 0.13 to 0.21 V over the corners and codes, whatever vdd does. Kept, see below.

## Cascode on the vbp copy

We chose the cascode's gate with a deck of nbq_bias alone, with a tail copy at a drain of 0.28 V and a pair of fixed-load halves at 0.9 V, and vdd moved by 50 mV (ngspice with the kit's corner files). The table gives each variant at tt and code 12. The copy's drain is vbpc.

| Cascode gate | Device | vbpc | Fixed loads per volt of vdd | Tails per volt of vdd |
|---|---|---|---|---|
| none (the copy's drain on vbp) | | 0.61 V | 14.4% | 6.4% |
| vbn | lvt, w = 20, l = 0.5 | 0.084 V | 11.0% | 6.4% |
| vbc | lvt, w = 40, l = 1 | 0.117 V | 8.6% | 6.4% |
| vref | lvt, w = 40, l = 1 | 0.167 V | 8.0% | 6.4% |

At ss_cold and code 31, where vbp sits at 0.305 V, vbpc reads 0.132 V and the fixed loads rise by 12.7% per volt against the tails' 10.4% (21.1% without the cascode). The copy's drain now sits under the tails' 0.28 V, so the fixed loads carry 3.6% to 5.3% less current than before and the common-mode loads the rest.

In the layout the cascode sits in the NMOS ring right of the inverter. The copy's drains and the cascode's sources meet on a new channel track (vbpc), and the gate takes vref from the lower DAC channel on met3. The vbp pin moves to the cascode's drain, and nbq_bias grows by 0.8 µm in height (5 694 µm² against 5 614 µm²). `signoff run signoff/core.toml` ends in SIGNOFF PASS with it.

The worst schematic sample of the psrr bench moved from 52.2 to 58.4 dB. On the extracted blocks the worst sample (sample 11 again) moved from 48.6 to 50.9 dB, while the median of the 20 samples stayed near 56 dB (56.7 dB before, 56.3 dB after). This suggests that on the extracted blocks most samples are set by a mismatch path that the cascode does not touch.

| Row | Limit | Before | With the cascode | Corner |
|---|---|---|---|---|
| psrr_margin, 20 samples | ≥ 50 dB | 48.6 dB | 50.9 dB | tt |
| psrr_1meg (stretch), 20 samples | ≥ 50 dB | 50.4 dB | 52.6 dB | tt |
| psrr_crossing, 20 samples | ≥ 40 dB | 45.1 dB | 46.5 dB | ss_cold_passives_low |
| wake_cm_mismatch, 20 samples | ≤ 10 mV | 4.67 mV | 7.46 mV | tt |
| wake_settle_mismatch, 20 samples | ≤ 3 µs | 2.51 µs | 2.62 µs | tt |
| idd_mismatch, 20 samples | ≤ 200 µA | 193.4 µA | 189.6 µA | tt |
| wake_cm_high_supply | ≤ 5 mV | 1.45 mV | 1.20 mV | ff_hot |
| cm_pm, codes 0 and 31 | ≥ 55° | 70.4° | 72.2° | ff_cold |
| loop_gm | ≥ 0.15 µA/mV | 0.166 µA/mV | 0.166 µA/mV | tt |
| code_step_settle | ≤ 1.5 µs | 0.61 µs | 1.19 µs | ss_hot |
| code_step_settle_down | ≤ 2.5 µs | 2.46 µs | 2.13 µs | ss_hot |
| loss_a | ≤ 8% of Gm | 7.56% | 7.74% | tt |
| loss_b | ≤ 5% of Gm | 4.00% | 4.00% | tt |

Before is the same set of runs on the blocks without the cascode. Every figure is from the extracted blocks, with `signoff sim signoff/biquad.toml BENCH --corner CORNERS -j 4`, the psrr bench at tt and ss_cold_passives_low and the wakeup bench at tt each with `--samples 20`, and the loops, codestep, wakeup, response and model benches at the seven corners. The other rows hold as before. The static common-mode error grows (wake_cm 2.12 mV at ss_hot against 0.02 mV), because the loops now take out the fixed loads' lost current. The step up from code 0 to 31 settles later at every corner (0.58 to 1.19 µs against 0.41 to 0.61 µs), and we have not found why.

## Outlook

The margin of psrr_margin is 0.9 dB in the worst of the 20 tt samples. The next step is the extracted path that holds the median near 56 dB, found with the per-device offset deck above run on the extracted core. The crossings (`make crossings`) have not been rerun with the cascode, and wake_cm_mismatch read 6.70 mV there before it.
