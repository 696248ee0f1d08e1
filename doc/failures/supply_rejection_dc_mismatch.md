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

## Outlook

The rejection needs common-mode loads of more area or a vbp copy whose drain does not follow vdd. Both touch the cells or the bias and their loops, and a cascode on xmnl has no headroom at ss_cold, where vbp sits near 0.3 V at code 31. They go to review with the figures above.
